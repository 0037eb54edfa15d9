Orgion ENC with the 2 pF detector and no leakage
.include "../circuits/orgion.spice"
.include "fixture.spice"
.include "operating_point.spice"
.param ileak=0
.param vl={vdd_logic}

vth vth 0 2.9
vstep vstep 0 0
vinject inject 0 0
vhold_source hold_source 0 0
rhold hold_source hold 100
* peak hold released throughout, as during an event; its release would kick SHAPE inside the settle window
vreset_source reset_source 0 0
rreset reset_source reset 100

* 4 fC test event for the boosted response; ac 1 for .noise and .ac
idet det 0 dc 0 ac 1 pulse(0 0.8u 6u 1n 1n 4n 1)

* .noise runs at the resting bias, with every device's spectrum kept. The core's share is rescaled by the
* boosted transfer. The pulse that sets the peak per electron is run with the boost held by HOLD from the
* operating point on, so the record carries no boost onset.
.control
* Should the DC operating point fail, a 200 us transient one still settles the reference gate, the X
* regulator and the bias filters (ngspice takes 10 us by default).
optran 1 1 1 100n 200u 0
op
let supply = v(vdd)
set supply_volts = "$&supply"
noise v(xdut.shape) idet dec 20 1k 200meg 1
setplot noise1
write noise_spectrum.raw all
alter vhold_source dc=$supply_volts
ac dec 20 1k 200meg
write noise_boost_ac.raw v(xdut.shape)
save v(xdut.shape) i(vsense)
tran 1n 9u
write noise_pulse.raw v(xdut.shape) i(vsense)
.endc
.end
