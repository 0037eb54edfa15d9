# Reset test blind to an unreset state register

The first reset test drove the microcontroller inputs (PEAK_RESET_IN, INJECT_IN) with one random level after the release. With the state register taken out of the reset, BUSY is unknown until the first clock edge, but the output multiplexer then gives a known level whenever both of its inputs agree, so the test saw nothing.

The test now sets both pass-through inputs high and then low at each check, before the first edge and on every falling edge after it. An unknown select shows on PEAK_RESET and INJECT at one of the two levels, and the test catches a state register, DONE or PASS left out of the reset.
