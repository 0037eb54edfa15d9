# Hold buffers from a clock uncertainty

The first pass of the sequencer through the stock flow came out with 67 delay cells (sg13g2_dlygate4sd3_1) among about 140 logic cells. The constraints set a 0.5 ns clock uncertainty with plain `set_clock_uncertainty`, which applies to hold as well as setup. Every register-to-register path, such as the HIT synchroniser, then needed about 0.7 ns more than the 0.3 ns that the clock-to-Q delay gives, and the post-CTS repair padded 21 endpoints.

The uncertainty now applies to setup only, and the 5 % derate (early 0.95, late 1.05) is set in the constraints, so that the flow repairs against the same derate that OpenSTA applies to the routed result. The flow adds no hold buffers, and the worst hold slack is 0.12 ns at the fast corner (hit_meta to hit_sync).
