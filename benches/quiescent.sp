Orgion quiescent power from an idle transient
.include "../circuits/orgion.spice"
.include "fixture.spice"
.include "operating_point.spice"
.param ileak=0

vth vth 0 2.5
vstep vstep 0 0
vhold hold 0 0
vinject inject 0 0
vreset reset 0 0

.control
* Should the DC operating point fail, a 200 us transient one still settles the reference gate, the X
* regulator and the bias filters (ngspice takes 10 us by default).
optran 1 1 1 100n 200u 0
save i(vsupply) i(vlogic) v(vdd) v(vddl) v(xdut.shape) @n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids]
tran 10n 20u
let boost = abs(@n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids])
settype notype boost
write quiescent.raw i(vsupply) i(vlogic) v(vdd) v(vddl) v(xdut.shape) boost
.endc
.end
