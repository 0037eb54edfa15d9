CSA core boosts with no event: before and after events of 0.8, 20 and 160 fC
.include "../circuits/csa_core.spice"
.include "../circuits/csa.spice"
.include "../circuits/bias_scaler.spice"
.include "../circuits/pole_zero.spice"
.include "../circuits/test_injector.spice"

* supplies and references
VSUP vdd 0 {vdd}
VREFS vrefs 0 1.0
RREF vrefs vref 1k
CREFD vref 0 10p
VSTEPS vstep 0 0
IBP irefp 0 0.25u
VBN vbn_sup 0 {vdd}
IBN vbn_sup irefn 0.25u

* logic inputs held low through a source resistance
VINJ injs 0 0
RINJ injs inj 1k
VHOLD holds 0 0
RHOLD holds hold 1k

* detector: 2 pF and 5 ns current pulses of 0.8, 20 and 160 fC at 6, 16 and 26 us
CDET in 0 2p
IDET in 0 pwl(0 0 6u 0 6.001u 0.16u 6.005u 0.16u 6.006u 0
+ 16u 0 16.001u 4u 16.005u 4u 16.006u 0
+ 26u 0 26.001u 32u 26.005u 32u 26.006u 0)

* shaper input stand-in: holds X at the reference gate of the input pair, as the shaper does,
* and loads that gate with the shaper's regulator input
EX xs 0 inref 0 1
VX x xs 0
CXREF inref 0 40f

XDUT vdd 0 in vref vstep inj hold out x inref irefp irefn csa_core

.control
save i(vsup) v(out) v(in)
* A failed operating point would fall back to a short pseudo-transient and leave INREF and the
* edge detector settling into the first window, so the start is a 60 us transient.
optran 1 1 1 100n 60u 0
tran 2n 38u
write csa_quiet.raw i(vsup) v(out) v(in)

* quiescent supply from the last 0.5 us before the first event
meas tran supply_rest avg i(vsup) from=5.4u to=5.9u
let rest = -supply_rest
let rest_ua = rest*1e6
echo "quiescent_ua = $&rest_ua"

meas tran supply_end1 avg i(vsup) from=5.9u to=6u
meas tran supply_end2 avg i(vsup) from=15.9u to=16u
meas tran supply_end3 avg i(vsup) from=25.9u to=26u
meas tran supply_end4 avg i(vsup) from=37.9u to=38u
let boost_end1 = -supply_end1
let boost_end2 = -supply_end2
let boost_end3 = -supply_end3
let boost_end4 = -supply_end4
let ends_on = ((boost_end1 - rest) gt 5e-6) + ((boost_end2 - rest) gt 5e-6) + ((boost_end3 - rest) gt 5e-6) + ((boost_end4 - rest) gt 5e-6)
let end_ua = (boost_end4 - rest)*1e6
set rest_amps = "$&rest"
set still_on = "$&ends_on"
set end_rise = "$&end_ua"

* Boost onsets are the rising crossings of the supply rise through 5 uA on a 5 ns grid. Those
* within 0.5 us of an event belong to it; every other one, and a boost still on at the end of a
* window, is a false boost.
linearize time vsup#branch
let boost = -vsup#branch - $rest_amps
let on = boost gt 5e-6
let points = length(on)
let rising = on[1,points-1] gt on[0,points-2]
let times = time[1,points-1]
let own = ((times ge 6e-6) and (times lt 6.5e-6)) or ((times ge 16e-6) and (times lt 16.5e-6)) or ((times ge 26e-6) and (times lt 26.5e-6))
let counted = rising and (not own) and (times ge 0.1e-6)
let onsets = mean(counted)*length(counted)
let false_boosts = onsets + $still_on
echo "boost_onsets_unowned = $&onsets"
echo "boost_on_at_window_end = $still_on"
echo "false_boosts = $&false_boosts"
echo "supply_rise_at_end_ua = $end_rise"
.endc
.end
