Orgion test injection against an external charge of the same size
.include "../circuits/orgion.spice"
.include "fixture.spice"
.include "operating_point.spice"
.param ileak=0
.param vl={vdd_logic}

vth vth 0 2.9
vhold hold 0 0

* 0.8 V on the test capacitor, about 80 fC
vstep_source vstep_source 0 0.8
rstep vstep_source vstep 1k

* The first release comes 3 us before the first event, so the settle window before it holds no
* release kick on SHAPE.
vreset_source reset_pulse 0 pulse({vl} 0 5u 2n 2n 9u 10u)
vreset_early reset_source reset_pulse pwl(0 0 3u 0 3.002u {-vl} 5u {-vl} 5.002u 0)
rreset reset_source reset 100

* external 80 fC at 6 us, test injection at 16 us
* After each boost SHAPE sits 1 to 2 mV low for about 5 us, so closer events
* would be measured on that tail. The rate bench covers events 2.5 us apart.
idet det 0 pulse(0 16u 6u 1n 1n 4n 1)
vinject_source inject_source 0 pwl(0 0 16u 0 16.002u {vl} 18u {vl} 18.002u 0)
rinject inject_source inject 100

* Ctest replica on a known ramp gives this corner's test capacitance; same drawn size as the injector's
.param ctest_w=8.1u ctest_l=8.1u
vramp ramp 0 pwl(0 0 19u 1.9)
xctest_replica ramp 0 cap_cmim w={ctest_w} l={ctest_l}

.control
* Should the DC operating point fail, a 200 us transient one still settles the reference gate, the X
* regulator and the bias filters (ngspice takes 10 us by default).
optran 1 1 1 100n 200u 0
save v(peak) v(reset) i(vsense) v(xdut.shape) @n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids] v(inject) v(vstep) v(ramp) i(vramp)
tran 2n 19u
let boost = abs(@n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids])
settype notype boost
write testpulse.raw v(peak) v(reset) i(vsense) v(xdut.shape) boost v(inject) v(vstep) v(ramp) i(vramp)
.endc
.end
