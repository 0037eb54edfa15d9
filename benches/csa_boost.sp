CSA core with the boost forced by HOLD and no charge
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

* HOLD rises at 2 us and falls at 6 us, 5 ns edges through 1 kOhm
VINJ injs 0 0
RINJ injs inj 1k
VHOLD holds 0 pulse(0 {vdd} 2u 5n 5n 4u 20u)
RHOLD holds hold 1k

* detector without charge
CDET in 0 2p

* shaper input stand-in: holds X at the reference gate of the input pair, as the shaper does,
* and loads that gate with the shaper's regulator input
EX xs 0 inref 0 1
VX x xs 0
CXREF inref 0 40f

XDUT vdd 0 in vref vstep inj hold out x inref irefp irefn csa_core

.control
save v(out) v(in) i(vsup) i(vx) v(inref) v(xdut.boostp) v(xdut.boostn)
+ @n.xdut.xamp.xmc1.nsg13_hv_nmos[ids] @n.xdut.xamp.xmc2.nsg13_hv_nmos[ids]
* A failed operating point would fall back to a short pseudo-transient and leave INREF settling
* through the record, so the start is a 60 us transient.
optran 1 1 1 100n 60u 0
tran 2n 10u

* residual charge through CF (OUT - IN) once the held boost has settled
meas tran out_before avg v(out) from=1.5u to=2u
meas tran in_before avg v(in) from=1.5u to=2u
meas tran out_late avg v(out) from=5.5u to=5.9u
meas tran in_late avg v(in) from=5.5u to=5.9u
let boost_residual_fc = abs((out_late - in_late) - (out_before - in_before))*200e-15*1e15
echo "boost_residual_fc = $&boost_residual_fc"

* onset glitch on OUT and shift of IN while boosted
meas tran out_low min v(out) from=2u to=2.5u
meas tran in_held avg v(in) from=2.3u to=5.9u
let onset_glitch_mv = (out_low - out_before)*1e3
let in_shift_mv = (in_held - in_before)*1e3
echo "onset_glitch_mv = $&onset_glitch_mv"
echo "in_shift_mv = $&in_shift_mv"

* charge into X over the first 0.5 us of the boost, referred to IN as X/2
meas tran ix0 avg i(vx) from=1.5u to=2u
meas tran qx integ i(vx) from=2u to=2.5u
let x_residual_fc = abs(qx - ix0*0.5e-6)/2*1e15
echo "x_residual_fc = $&x_residual_fc"

* least folding-branch current and supply while boosted
meas tran branch1_min min @n.xdut.xamp.xmc1.nsg13_hv_nmos[ids] from=2.5u to=5.9u
meas tran branch2_min min @n.xdut.xamp.xmc2.nsg13_hv_nmos[ids] from=2.5u to=5.9u
let branch_least_ua = min(branch1_min, branch2_min)*1e6
echo "branch_least_ua = $&branch_least_ua"
meas tran supply_held avg i(vsup) from=5.5u to=5.9u
let held_supply_ua = -supply_held*1e6
echo "held_supply_ua = $&held_supply_ua"
.endc
.end
