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

.tran 2n 20u
.meas tran base1 avg v(out) from=1.8u to=2u
.meas tran peak1 max v(out) from=2u to=3u
.meas tran base2 avg v(out) from=7.8u to=8u
.meas tran peak2 max v(out) from=8u to=9u
.meas tran base3 avg v(out) from=13.8u to=14u
.meas tran peak3 max v(out) from=14u to=15u
* charge delivered into X per event, against 2Q for Cpz = 2 Cf
.meas tran ix0 avg i(vx) from=1.5u to=2u
.meas tran qx1 integ i(vx) from=2u to=7.5u
.meas tran qx2 integ i(vx) from=8u to=13.5u
.meas tran qx3 integ i(vx) from=14u to=19.5u
.meas tran x_charge_ratio_0p8 param='(qx1-ix0*5.5e-6)/1.6e-15'
.meas tran x_charge_ratio_8 param='(qx2-ix0*5.5e-6)/16e-15'
.meas tran x_charge_ratio_160 param='(qx3-ix0*5.5e-6)/320e-15'
.meas tran iq avg i(vsup) from=1.5u to=2u
.meas tran imin0 min i(vsup) from=0.2u to=2u
.meas tran imin1 min i(vsup) from=2u to=4u
.meas tran imin3 min i(vsup) from=14u to=16u
.meas tran out_rest_v avg v(out) from=1.5u to=2u
.meas tran in_rest_v avg v(in) from=1.5u to=2u
.meas tran gain_0p8_mv_fc param='(peak1-base1)/0.8e-3'
.meas tran gain_8_mv_fc param='(peak2-base2)/8e-3'
.meas tran gain_160_mv_fc param='(peak3-base3)/160e-3'
.meas tran quiescent_ua param='-iq*1e6'
.meas tran rest_boost_ua param='(iq-imin0)*1e6'
.meas tran boost_0p8_ua param='(iq-imin1)*1e6'
.meas tran boost_160_ua param='(iq-imin3)*1e6'
.meas tran tail_boost_min min @n.xdut.xamp.xmtb.nsg13_hv_pmos[ids] from=14u to=16u
.meas tran tail_boost_max max @n.xdut.xamp.xmtb.nsg13_hv_pmos[ids] from=14u to=16u
.meas tran tail_boost_peak_ua param='max(abs(tail_boost_min),abs(tail_boost_max))*1e6'
.meas tran boost_fires_0p8 param='(iq-imin1)>10e-6 ? 1 : 0'
.save v(out) v(in) i(vsup) @n.xdut.xamp.xmtb.nsg13_hv_pmos[ids] v(xdut.mfg) v(xdut.boostp) v(xdut.boostn) v(xdut.boostb) v(xdut.xamp.cs) v(xdut.xamp.fold1) v(xdut.xamp.fold2) v(xdut.xscaler.decay) v(xdut.xscaler.fireb) v(xdut.xscaler.det2) v(xdut.xscaler.fasti) v(xdut.inref) v(xdut.xscaler.ft)
.end
