CSA core test injection with VSTEP = 1.0 V and its slow return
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
VSTEPS vsteps 0 1.0
RSTEP vsteps vstep 1k

* INJ high from 2 to 6 us, 5 ns edges through 1 kOhm
VINJ injs 0 pulse(0 {vdd} 2u 5n 5n 4u 40u)
RINJ injs inj 1k
VHOLD holds 0 0
RHOLD holds hold 1k

* detector without charge
CDET in 0 2p

* shaper input stand-in: holds X at the reference gate of the input pair, as the shaper does,
* and loads that gate with the shaper's regulator input
EX xs 0 inref 0 1
VX x xs 0
CXREF inref 0 40f

XDUT vdd 0 in vref vstep inj hold out x inref irefp irefn csa_core

.tran 2n 30u
.save v(out) v(in) i(vsup) i(vx) v(xdut.xinj.plate)

* injected step, Q = 99.7 fF x 1.0 V at typical capacitance
.meas tran base avg v(out) from=1.5u to=2u
.meas tran peak max v(out) from=2u to=3u
.meas tran inj_gain_mv_fc param='(peak-base)/99.7e-3'
.meas tran ix0 avg i(vx) from=1.5u to=2u
.meas tran qx_inj integ i(vx) from=2u to=5.9u
.meas tran inj_x_charge_ratio param='(qx_inj-ix0*3.9e-6)/199.4e-15'

* return: the plate must be back at VSTEP and the boost must stay off
.meas tran plate_final find v(xdut.xinj.plate) at=29u
.meas tran plate_error_mv param='(plate_final-1.0)*1e3'
.meas tran iq avg i(vsup) from=1.5u to=2u
.meas tran isup_return min i(vsup) from=6.05u to=30u
.meas tran return_boost_ua param='(iq-isup_return)*1e6'
.meas tran out_min min v(out) from=6.05u to=30u
.meas tran return_out_dip_mv param='(out_min-base)*1e3'
.end
