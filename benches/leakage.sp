Orgion gain with and without 100 nA of detector leakage
.include "../circuits/orgion.spice"
.include "fixture.spice"
.param ileak=0

vth vth 0 2.9
vstep vstep 0 0
vhold hold 0 0
vinject inject 0 0
vreset_source reset_source 0 pulse({vdd_logic} 0 5u 2n 2n 4u 5u)
rreset reset_source reset 100

* 0.8, 20 and 160 fC
idet1 det 0 pulse(0 0.16u 6u 1n 1n 4n 1)
idet2 det 0 pulse(0 4u 11u 1n 1n 4n 1)
idet3 det 0 pulse(0 32u 16u 1n 1n 4n 1)

.control
save v(peak) v(reset) i(vsense) v(xdut.x) v(in) v(xdut.shape)
tran 2n 19u
write leakage_0.raw v(peak) v(reset) i(vsense)
meas tran x_swing_0 max v(xdut.x) from=16u to=19u
alter ileak dc=100n
tran 2n 19u
write leakage_100n.raw v(peak) v(reset) i(vsense)
meas tran x_max max v(xdut.x) from=16u to=19u
meas tran x_min min v(xdut.x) from=16u to=19u
meas tran in_rest find v(in) at=15.9u
meas tran shape_rest find v(xdut.shape) at=15.9u
meas tran shape_top max v(xdut.shape) from=16u to=19u
let x_in_gap = abs(v(xdut.x) - v(in))
meas tran x_in_worst max x_in_gap from=16u to=19u
let x_in_mv = x_in_worst * 1000
let shape_swing_v = shape_top - shape_rest
print x_in_mv shape_rest shape_top shape_swing_v
.endc
.end
