# Retrigger during a late small-event boost

With the boost taken from an RC decay node, the 160 fC event 0.3 us after 0.8 fC lands on the late boost
onset of the small event, and the onset dip moves the level that csa_retrigger takes as the start of the step.
scaler_retrigger reads 0.31 % at typical, 3.14 % at slow_cold and 1.54 % at fast_hot. Tried: the tail boost
delayed through 15 and 35 um of rppd instead of 25 um (slow_cold 1.41 and 4.17 %, fast_hot 3.19 and 0.27 %),
and a 0.9 us one-shot that holds the peak (2.70, 3.08 and 1.58 %, and the decay row then reads 2.1 us at
typical because the end of OUT's fall re-fires it). The row stays missed at slow_cold.
