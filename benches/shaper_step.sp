* shaper step response, with the peak hold and discriminator as its load
.include "../circuits/shaper.spice"
.include "../circuits/peak_hold.spice"
.include "../circuits/discriminator.spice"

.param ileak=0
.param q1=0.8 q2=8 q3=80 q4=160
.param tw=20.5n

vdd vdd 0 {vdd}
vref_src vref_s 0 1.0
rvref vref_s vref 1k
cvref vref 0 100p
vbase_src vbase_s 0 0.6
rvbase vbase_s vbase 1k
cvbase vbase 0 100p
vth_src vth_s 0 0.64
rvth vth_s vth 1k
cvth vth 0 100p

* one reference pair for each block, as the bias block provides
irefp_shaper irefp_sh 0 0.1u
irefn_shaper 0 irefn_sh 0.1u
irefp_peak irefp_pk 0 0.1u
irefn_peak 0 irefn_pk 0.1u
irefp_disc irefp_dc 0 0.1u
irefn_disc 0 irefn_dc 0.1u

* pole-zero output stand-in: 2Q over 20 ns with 2 ns and 3 ns edges, Cpz and Mpz as 0.45 pF
* events every 10 us at 5, 15, 25 and 35 us, each after a peak-hold reset that ends 3 us before it
ix 0 x pwl(0 0
+ 5u 0 5.002u {2*q1*1f/tw} 5.02u {2*q1*1f/tw} 5.023u 0
+ 15u 0 15.002u {2*q2*1f/tw} 15.02u {2*q2*1f/tw} 15.023u 0
+ 25u 0 25.002u {2*q3*1f/tw} 25.02u {2*q3*1f/tw} 25.023u 0
+ 35u 0 35.002u {2*q4*1f/tw} 35.02u {2*q4*1f/tw} 35.023u 0)
ileakx 0 x {2*ileak}
cpz x 0 0.45p

* peak-hold reset, 2 us wide with 3 ns edges
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.003u 0
+ 10u 0 10.003u {vdd} 12u {vdd} 12.003u 0
+ 20u 0 20.003u {vdd} 22u {vdd} 22.003u 0
+ 30u 0 30.003u {vdd} 32u {vdd} 32.003u 0)
rrst rst reset 1k

* converter input buffer on PEAK, level shifter input on HIT
cpeak peak 0 0.5p
chit hit 0 5f

xshaper vdd 0 x vref vbase shape irefp_sh irefn_sh shaper
xpeak vdd 0 shape reset peak irefp_pk irefn_pk peak_hold
xdisc vdd 0 shape vth hit irefp_dc irefn_dc discriminator

.control
set noaskquit
* The slow X regulator needs tens of microseconds to settle from a pseudo-transient start.
optran 1 1 1 100n 60u 0

tran 2n 40u
meas tran shape_rest_v find v(shape) at=4.9u
* gain per charge at SHAPE and as held on PEAK
meas tran base_0p8fc find v(shape) at=5u
meas tran pk_0p8fc max v(shape) from=5u to=8u
meas tran pkbase_0p8fc find v(peak) at=5u
meas tran held_0p8fc find v(peak) at=9.9u
let shape_gain_0p8fc = 1000*(pk_0p8fc-base_0p8fc)/0.8
let held_gain_0p8fc = 1000*(held_0p8fc-pkbase_0p8fc)/0.8
echo "shape_gain_0p8fc = $&shape_gain_0p8fc"
echo "held_gain_0p8fc = $&held_gain_0p8fc"

meas tran base_8fc find v(shape) at=15u
meas tran pk_8fc max v(shape) from=15u to=18u
meas tran pkbase_8fc find v(peak) at=15u
meas tran held_8fc find v(peak) at=19.9u
let shape_gain_8fc = 1000*(pk_8fc-base_8fc)/8
let held_gain_8fc = 1000*(held_8fc-pkbase_8fc)/8
echo "shape_gain_8fc = $&shape_gain_8fc"
echo "held_gain_8fc = $&held_gain_8fc"

meas tran base_80fc find v(shape) at=25u
meas tran pk_80fc max v(shape) from=25u to=28u
meas tran pkbase_80fc find v(peak) at=25u
meas tran held_80fc find v(peak) at=29.9u
let shape_gain_80fc = 1000*(pk_80fc-base_80fc)/80
let held_gain_80fc = 1000*(held_80fc-pkbase_80fc)/80
echo "shape_gain_80fc = $&shape_gain_80fc"
echo "held_gain_80fc = $&held_gain_80fc"

meas tran base_160fc find v(shape) at=35u
meas tran pk_160fc max v(shape) from=35u to=38u
meas tran pkbase_160fc find v(peak) at=35u
meas tran held_160fc find v(peak) at=39.9u
let shape_gain_160fc = 1000*(pk_160fc-base_160fc)/160
let held_gain_160fc = 1000*(held_160fc-pkbase_160fc)/160
echo "shape_gain_160fc = $&shape_gain_160fc"
echo "held_gain_160fc = $&held_gain_160fc"

* peaking time and X at the 8 fC and 160 fC events
let dsh = deriv(v(shape))
meas tran tpk when dsh=0 fall=1 from=15.03u to=17u
let peaking_ns = 1e9*(tpk-15e-6)
echo "peaking_ns = $&peaking_ns"
meas tran xmax max v(x) from=35u to=38u
meas tran xmin min v(x) from=35u to=38u
meas tran xrest find v(x) at=34.9u
let xdev = 1000*max(xmax-xrest, xrest-xmin)
echo "x_dev_mv = $&xdev"
let xoff = 1000*(xrest-1.0)
echo "x_offset_mv = $&xoff"
meas tran v1_rest_v find v(xshaper.v1) at=34.9u
meas tran v1_max_v max v(xshaper.v1) from=35u to=38u
meas tran shape_max_v max v(shape) from=35u to=38u
meas tran hit_max_v max v(hit) from=35u to=38u
set rest0 = $&shape_rest_v

* 100 nA at the detector, 200 nA at X
alterparam ileak=100n
reset
tran 2n 40u
meas tran shape_rest_leak_v find v(shape) at=34.9u
let shift = 1000*(shape_rest_leak_v-$rest0)
echo "baseline_shift_mv = $&shift"
meas tran v1_max_leak_v max v(xshaper.v1) from=35u to=38u
meas tran shape_max_leak_v max v(shape) from=35u to=38u
meas tran pk160 max v(shape) from=35u to=38u
let gl = 1000*(pk160-shape_rest_leak_v)/160
echo "shape_gain_leak = $&gl"
meas tran pkbase_leak find v(peak) at=35u
meas tran held_leak find v(peak) at=39.9u
let ghl = 1000*(held_leak-pkbase_leak)/160
echo "held_gain_leak = $&ghl"
.endc
.end
