Orgion held-peak gain from 16 to 144 fC
.include "../circuits/orgion.spice"
.include "fixture.spice"
.include "operating_point.spice"
.param ileak=0

* held 2.5 V threshold keeps HIT quiet
vth vth 0 2.5
vstep vstep 0 0
vhold hold 0 0
vinject inject 0 0

* reset high until 3 us, then for 1 us every 10 us from 14 us on; one event 1 us after each release
* The first release comes 3 us before the first event, so the settle window before it holds no
* release kick on SHAPE.
vreset_source reset_pulse 0 pulse({vdd_logic} 0 5u 2n 2n 9u 10u)
vreset_early reset_source reset_pulse pwl(0 0 3u 0 3.002u {-vdd_logic} 5u {-vdd_logic} 5.002u 0)
rreset reset_source reset 100

* 5 ns detector pulses, q = I * 5 ns
* Events come 10 us apart. After each boost SHAPE sits 1 to 2 mV low for about 5 us, so closer events
* would be measured on that tail. The rate bench covers events 2.5 us apart.
* The slope spans the range, because the peak hold can overrun SHAPE's top on the largest events alone.
* The 144 fC event comes 20 us after the 100 fC one, since SHAPE is still about 1 mV high after 10 us.
idet1 det 0 pulse(0 3.2u 6u 1n 1n 4n 1)
idet2 det 0 pulse(0 4u 16u 1n 1n 4n 1)
idet3 det 0 pulse(0 20u 26u 1n 1n 4n 1)
idet4 det 0 pulse(0 28.8u 46u 1n 1n 4n 1)

.control
* Should the DC operating point fail, a 200 us transient one still settles the reference gate, the X
* regulator and the bias filters (ngspice takes 10 us by default).
optran 1 1 1 100n 200u 0
save v(peak) v(reset) i(vsense) v(xdut.shape) @n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids]
tran 2n 49u
let boost = abs(@n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids])
settype notype boost
write gain.raw v(peak) v(reset) i(vsense) v(xdut.shape) boost
.endc
.end
