# Late boost from a slow edge detector

The boost arrived about 180 ns after a 100 fC edge and never for 0.8 fC, so the held peak was set by the resting CSA. The gain stage of the edge detector ran at 100 nA into a long load, DET2 was pulled up by 100 nA, and BOOSTP was slewed by 4 uA. The threshold stage was also sized for a current ratio of 1.5 rather than 3 once the gain stage was resized, which we caught on the first run.

We now run both detector stages at 400 nA with short devices, pull BOOSTP down with 20 uA into a diode five times larger, and add a second detector on IN. IN dips by Q/Ct at once, while OUT at rest first dips through Cf and only rises after tens of ns. The IN path starts the boost 16 ns after a 160 fC edge and about 25 ns after 20 fC. Events below about 10 fC are still found on OUT, after 150 ns at 8 fC and 390 ns at 0.8 fC. At rest the CSA moves OUT by only 0.1 mV and IN by 0.3 mV within 20 ns of a 0.8 fC edge, which is below what any trigger with a safe offset can see, so 0.8 fC cannot be boosted within 20 ns by either path.
