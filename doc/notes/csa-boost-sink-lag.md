# Sink boost lagging the tail boost

With HOLD forced, the tail boost came up about 100 ns before the boost in the folding sinks. The extra tail current had nowhere to go, so FOLD1 rose to 1.5 V, the common source jumped by 0.75 V, and both input gates were kicked by 80 mV. OUT swung by 100 mV and the residual charge was about 10 fC.

The cause was BOOSTN starting from 0.13 V with 1 pF of gate load, while BOOSTP was already low enough to turn the tail device on. We shortened the sink boost devices to L = 0.5 um, raised the clamp current that pulls BOOSTP down from 1 uA to 4 uA, and added a 44 nA keep-alive into BOOSTN. The keep-alive adds 0.25 uA to each sink at rest, so the main sinks were cut from 14 to 13 units to keep 3.5 uA per side.

A 110 mV glitch on OUT at the onset is still left (see the status of the bias scaler below). It comes from the mirror load taking up the 11 uA common-mode step of the branches later than the cascodes do.
