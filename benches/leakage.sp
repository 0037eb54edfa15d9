Orgion gain with and without 100 nA of detector leakage
.include "../circuits/orgion.spice"
.include "fixture.spice"
.include "operating_point.spice"
.param ileak=0

vth vth 0 2.9
vstep vstep 0 0
vhold hold 0 0
vinject inject 0 0
* The first release comes 3 us before the first event, so the settle window before it holds no
* release kick on SHAPE.
vreset_source reset_pulse 0 pulse({vdd_logic} 0 5u 2n 2n 9u 10u)
vreset_early reset_source reset_pulse pwl(0 0 3u 0 3.002u {-vdd_logic} 5u {-vdd_logic} 5.002u 0)
rreset reset_source reset 100

* 0.8, 4, 20, 80 and 160 fC, 10 us apart
* After each boost SHAPE sits 1 to 2 mV low for about 5 us, so closer events
* would be measured on that tail. The rate bench covers events 2.5 us apart.
idet1 det 0 pulse(0 0.16u 6u 1n 1n 4n 1)
idet2 det 0 pulse(0 0.8u 16u 1n 1n 4n 1)
idet3 det 0 pulse(0 4u 26u 1n 1n 4n 1)
idet4 det 0 pulse(0 16u 36u 1n 1n 4n 1)
idet5 det 0 pulse(0 32u 46u 1n 1n 4n 1)

.control
* Should the DC operating point fail, a 200 us transient one still settles the reference gate, the X
* regulator and the bias filters (ngspice takes 10 us by default).
optran 1 1 1 100n 200u 0
save v(peak) v(reset) i(vsense) v(xdut.shape) @n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids] v(xdut.x) v(in)
tran 2n 49u
let boost = abs(@n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids])
settype notype boost
write leakage_0.raw v(peak) v(reset) i(vsense) v(xdut.shape) boost v(xdut.x) v(in)
alter ileak dc=100n
tran 2n 49u
let boost = abs(@n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids])
settype notype boost
write leakage_100n.raw v(peak) v(reset) i(vsense) v(xdut.shape) boost v(xdut.x) v(in)
.endc
.end
