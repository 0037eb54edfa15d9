CSA loop phase margin at quiescent bias and with the boost held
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
VINJ injs 0 0
RINJ injs inj 1k
VHOLD holds 0 0
RHOLD holds hold 1k

* detector
CDET in 0 2p

* shaper input stand-in: holds X at the reference gate of the input pair, as the shaper does,
* and loads that gate with the shaper's regulator input
EX xs 0 inref 0 1
VX x xs 0
CXREF inref 0 40f

* AC test currents into IN and OUT
* The loop is measured by two current injections. With the drive at IN, v(out)/v(in) is
* the amplifier gain, because IN only feeds the input gate. With the drive at OUT,
* v(in)/v(out) is the feedback divider (CF, MF and every capacitance on IN).
IINI 0 in dc 0 ac 1
IINO 0 out dc 0 ac 0

XDUT vdd 0 in vref vstep inj hold out x inref irefp irefn csa_core

.control
* quiescent bias
ac dec 40 1k 1g
let gain_amp = v(out)/v(in)
alter iini acmag = 0
alter iino acmag = 1
ac dec 40 1k 1g
let loop = -(v(in)/v(out))*ac1.gain_amp
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_unity when loop_mag=1 fall=1
meas ac ph_unity find loop_ph at=f_unity
let csa_pm = 180 + ph_unity - 360*ceil(ph_unity/360)
echo "csa_pm_deg = $&csa_pm"
echo "csa_unity_hz = $&f_unity"

* boost held on through HOLD
alter vhold dc = 3.0
alter iini acmag = 1
alter iino acmag = 0
ac dec 40 1k 1g
let gain_amp = v(out)/v(in)
alter iini acmag = 0
alter iino acmag = 1
ac dec 40 1k 1g
let loop = -(v(in)/v(out))*ac3.gain_amp
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_unity when loop_mag=1 fall=1
meas ac ph_unity find loop_ph at=f_unity
let boost_pm = 180 + ph_unity - 360*ceil(ph_unity/360)
echo "csa_boost_pm_deg = $&boost_pm"
echo "csa_boost_unity_hz = $&f_unity"
.endc
.end
