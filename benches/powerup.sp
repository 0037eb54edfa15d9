Orgion supply ramp to a settled quiescent channel
.include "../circuits/orgion.spice"
.include "fixture.spice"
.param ileak=0
.param ramp=1
* The ramp crosses the bias scaler's switching points, where ngspice needs a tighter reltol to converge
.option reltol=1e-5

vth vth 0 2.5
vstep vstep 0 0
vhold hold 0 0
vinject inject 0 0
* peak hold kept in reset, following SHAPE
rreset vddl reset 100

.control
save v(vdd) v(xdut.out) v(xdut.shape) v(peak)
tran 20n 150u uic
write powerup.raw v(vdd) v(xdut.out) v(xdut.shape) v(peak)
.endc
.end
