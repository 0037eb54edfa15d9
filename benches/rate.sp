Orgion 160 fC events: a lone one, then a periodic 400 kHz train
.include "../circuits/orgion.spice"
.include "fixture.spice"
.include "operating_point.spice"
.param ileak=0
.param vl={vdd_logic}

vth vth 0 2.9
vstep vstep 0 0
vhold hold 0 0
vinject inject 0 0

* The lone event at 6 us is read between 3 and 9 us. In the train (10 us on, every 2.5 us) the peak hold is
* released at 27.8 us to pick up the tail of an event, then reset for 0.5 us before each of the last four
* events and released 0.2 us ahead of it, which leaves the converter about 1.5 us of hold.
vreset_source reset_source 0 pwl(0 {vl} 3u {vl} 3.002u 0 9u 0 9.002u {vl}
+ 27.8u {vl} 27.802u 0 29.3u 0 29.302u {vl}
+ 29.8u {vl} 29.802u 0 31.8u 0 31.802u {vl}
+ 32.3u {vl} 32.302u 0 34.3u 0 34.302u {vl}
+ 34.8u {vl} 34.802u 0 36.8u 0 36.802u {vl}
+ 37.3u {vl} 37.302u 0)
rreset reset_source reset 100

idet_lone det 0 pulse(0 32u 6u 1n 1n 4n 1)
idet_train det 0 pulse(0 32u 10u 1n 1n 4n 2.5u 12)

.control
* Should the DC operating point fail, a 200 us transient one still settles the reference gate, the X
* regulator and the bias filters (ngspice takes 10 us by default).
optran 1 1 1 100n 200u 0
save v(peak) v(reset) i(vsense) v(xdut.shape) @n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids] i(vsupply)
tran 2n 39u
let boost = abs(@n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids])
settype notype boost
write rate.raw v(peak) v(reset) i(vsense) v(xdut.shape) boost i(vsupply)
.endc
.end
