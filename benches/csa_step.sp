CSA core step response at 0.8, 8 and 160 fC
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
VBASE vstep 0 0
IBP irefp 0 0.25u
VBN vbn_sup 0 {vdd}
IBN vbn_sup irefn 0.25u

* logic inputs held low through a source resistance
VINJ injs 0 0
RINJ injs inj 1k
VHOLD holds 0 0
RHOLD holds hold 1k

* detector: 2 pF and 5 ns current pulses (0.8, 8, 160 fC)
CDET in 0 2p
IDET in 0 pwl(0 0 2u 0 2.001u 0.16u 2.005u 0.16u 2.006u 0
+ 8u 0 8.001u 1.6u 8.005u 1.6u 8.006u 0
+ 14u 0 14.001u 32u 14.005u 32u 14.006u 0)

* shaper input stand-in: holds X at the reference gate of the input pair, as the shaper does,
* and loads that gate with the shaper's regulator input
EX xs 0 inref 0 1
VX x xs 0
CXREF inref 0 40f

XDUT vdd 0 in vref vstep inj hold out x inref irefp irefn csa_core

.control
save v(out) v(in) i(vsup) i(vx) @n.xdut.xamp.xmtb.nsg13_hv_pmos[ids]
* settled start, as in the quiet testbench
optran 1 1 1 100n 60u 0
tran 2n 20u

* OUT step of each event
meas tran base1 avg v(out) from=1.8u to=2u
meas tran peak1 max v(out) from=2u to=3u
meas tran base2 avg v(out) from=7.8u to=8u
meas tran peak2 max v(out) from=8u to=9u
meas tran base3 avg v(out) from=13.8u to=14u
meas tran peak3 max v(out) from=14u to=15u
let gain_0p8_mv_fc = (peak1 - base1)/0.8e-3
let gain_8_mv_fc = (peak2 - base2)/8e-3
let gain_160_mv_fc = (peak3 - base3)/160e-3
echo "gain_0p8_mv_fc = $&gain_0p8_mv_fc"
echo "gain_8_mv_fc = $&gain_8_mv_fc"
echo "gain_160_mv_fc = $&gain_160_mv_fc"

* charge delivered into X per event, against 2Q for Cpz = 2 Cf
meas tran ix0 avg i(vx) from=1.5u to=2u
meas tran qx1 integ i(vx) from=2u to=7.5u
meas tran qx2 integ i(vx) from=8u to=13.5u
meas tran qx3 integ i(vx) from=14u to=19.5u
let x_charge_ratio_0p8 = (qx1 - ix0*5.5e-6)/1.6e-15
let x_charge_ratio_8 = (qx2 - ix0*5.5e-6)/16e-15
let x_charge_ratio_160 = (qx3 - ix0*5.5e-6)/320e-15
echo "x_charge_ratio_0p8 = $&x_charge_ratio_0p8"
echo "x_charge_ratio_8 = $&x_charge_ratio_8"
echo "x_charge_ratio_160 = $&x_charge_ratio_160"

* rest levels and supply
meas tran iq avg i(vsup) from=1.5u to=2u
meas tran imin0 min i(vsup) from=0.2u to=2u
meas tran imin1 min i(vsup) from=2u to=4u
meas tran imin3 min i(vsup) from=14u to=16u
meas tran out_rest_v avg v(out) from=1.5u to=2u
meas tran in_rest_v avg v(in) from=1.5u to=2u
let quiescent_ua = -iq*1e6
let rest_boost_ua = (iq - imin0)*1e6
let boost_0p8_ua = (iq - imin1)*1e6
let boost_160_ua = (iq - imin3)*1e6
echo "quiescent_ua = $&quiescent_ua"
echo "rest_boost_ua = $&rest_boost_ua"
echo "boost_0p8_ua = $&boost_0p8_ua"
echo "boost_160_ua = $&boost_160_ua"
meas tran tail_boost_min min @n.xdut.xamp.xmtb.nsg13_hv_pmos[ids] from=14u to=16u
meas tran tail_boost_max max @n.xdut.xamp.xmtb.nsg13_hv_pmos[ids] from=14u to=16u
let tail_boost_peak_ua = max(abs(tail_boost_min), abs(tail_boost_max))*1e6
echo "tail_boost_peak_ua = $&tail_boost_peak_ua"
let boost_fires_0p8 = (iq - imin1) gt 10e-6
echo "boost_fires_0p8 = $&boost_fires_0p8"

* Boost decay after 160 fC: the 1/e time of the supply rise over the quiescent, taken on its
* falling edge from 80% to 80%/e of its level 0.3 us after the event, so that the fire time
* before the decay starts does not count.
meas tran supply_ref find i(vsup) at=14.3u
let boost_at_300ns_ua = (iq - supply_ref)*1e6
echo "boost_at_300ns_ua = $&boost_at_300ns_ua"
let upper = 0.2*iq + 0.8*supply_ref
let lower = iq - 0.8/exp(1)*(iq - supply_ref)
set upper_level = "$&upper"
set lower_level = "$&lower"
meas tran decay_start when i(vsup)=$upper_level rise=1 td=14.3u
meas tran decay_end when i(vsup)=$lower_level rise=1 td=14.3u
let boost_decay_us = (decay_end - decay_start)*1e6
echo "boost_decay_us = $&boost_decay_us"

* supply charge of the boost above the quiescent, from the 160 fC event until DECAY has
* fallen below the threshold of MVI
meas tran supply_event integ i(vsup) from=14u to=20u
let boost_charge_nc = (iq*6e-6 - supply_event)*1e9
echo "boost_charge_nc = $&boost_charge_nc"
.endc
.end
