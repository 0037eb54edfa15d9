CSA core retrigger: 160 fC at 0.3, 0.6 and 0.9 us after 0.8 fC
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
IBP irefp 0 0.25u
VBN vbn_sup 0 {vdd}
IBN vbn_sup irefn 0.25u
VSTEPS vstep 0 0

* logic inputs held low through a source resistance
VINJ injs 0 0
RINJ injs inj 1k
VHOLD holds 0 0
RHOLD holds hold 1k

* detector: 0.8 fC at 2, 17 and 32 us, each followed by 160 fC; a lone 160 fC at 47 us
CDET in 0 2p
IDET in 0 pwl(0 0 2u 0 2.001u 0.16u 2.005u 0.16u 2.006u 0
+ 2.3u 0 2.301u 32u 2.305u 32u 2.306u 0
+ 17u 0 17.001u 0.16u 17.005u 0.16u 17.006u 0
+ 17.6u 0 17.601u 32u 17.605u 32u 17.606u 0
+ 32u 0 32.001u 0.16u 32.005u 0.16u 32.006u 0
+ 32.9u 0 32.901u 32u 32.905u 32u 32.906u 0
+ 47u 0 47.001u 32u 47.005u 32u 47.006u 0)

* shaper input stand-in: holds X at the reference gate of the input pair, as the shaper does,
* and loads that gate with the shaper's regulator input
EX xs 0 inref 0 1
VX x xs 0
CXREF inref 0 40f

XDUT vdd 0 in vref vstep inj hold out x inref irefp irefn csa_core

.tran 2n 50u
.save v(out) v(in) i(vsup) i(vx) v(xdut.boostp) v(xdut.boostn) v(xdut.xscaler.decay) v(xdut.xscaler.det2) v(xdut.xscaler.fasti) v(xdut.xscaler.ft) v(xdut.xscaler.lock) v(xdut.xscaler.timer)

* OUT step of each 160 fC event from the level just before it
.meas tran before_300 find v(out) at=2.3u
.meas tran peak_300 max v(out) from=2.3u to=3.3u
.meas tran before_600 find v(out) at=17.6u
.meas tran peak_600 max v(out) from=17.6u to=18.6u
.meas tran before_900 find v(out) at=32.9u
.meas tran peak_900 max v(out) from=32.9u to=33.9u
.meas tran retrigger_300ns_mv_fc param='(peak_300-before_300)/160e-3'
.meas tran retrigger_600ns_mv_fc param='(peak_600-before_600)/160e-3'
.meas tran retrigger_900ns_mv_fc param='(peak_900-before_900)/160e-3'
.meas tran before_lone find v(out) at=47u
.meas tran peak_lone max v(out) from=47u to=48u
.meas tran lone_mv_fc param='(peak_lone-before_lone)/160e-3'
.meas tran retrigger_error_pct param='100*max(max(abs(retrigger_300ns_mv_fc/lone_mv_fc-1),abs(retrigger_600ns_mv_fc/lone_mv_fc-1)),abs(retrigger_900ns_mv_fc/lone_mv_fc-1))'

* charge into X from both events of each pair, against 2 x 160.8 fC
.meas tran ix0 avg i(vx) from=1.5u to=2u
.meas tran qx_300 integ i(vx) from=2u to=12u
.meas tran qx_600 integ i(vx) from=17u to=27u
.meas tran qx_900 integ i(vx) from=32u to=42u
.meas tran x_charge_ratio_300ns param='(qx_300-ix0*10e-6)/321.6e-15'
.meas tran x_charge_ratio_600ns param='(qx_600-ix0*10e-6)/321.6e-15'
.meas tran x_charge_ratio_900ns param='(qx_900-ix0*10e-6)/321.6e-15'

* boost present at each 160 fC peak
.meas tran iq avg i(vsup) from=1.5u to=2u
.meas tran isup_300 min i(vsup) from=2.3u to=2.8u
.meas tran isup_600 min i(vsup) from=17.6u to=18.1u
.meas tran isup_900 min i(vsup) from=32.9u to=33.4u
.meas tran boost_300ns_ua param='(iq-isup_300)*1e6'
.meas tran boost_600ns_ua param='(iq-isup_600)*1e6'
.meas tran boost_900ns_ua param='(iq-isup_900)*1e6'
.end
