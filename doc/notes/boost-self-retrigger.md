# Boost retriggering itself

With the faster detector the boost turned into a relaxation oscillator. The onset glitch on OUT (about 100 mV, mostly from the mirror load taking the branch step late) pulled EDGE down and ended the fire early, and the clamp switch then kicked BOOSTP up by 170 mV, which made a second glitch that fired again.

The fire is now a retriggerable one-shot: each rise of DET2 empties a 40 fF timer that refills at 50 nA, so the clamp is held for about 0.8 us after the last edge whatever the glitch does. The clamp switch is small, so it puts little charge into BOOSTP when it opens. The boost sources now feed 15 uA of the 17 uA branch step, which cuts the onset glitch from about 100 mV to 36 mV. The IN path is locked out until the timer has refilled to about 2.7 V, because the decay moves IN by a few mV and the IN path would take that for an event.
