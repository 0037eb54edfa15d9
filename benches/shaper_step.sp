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
let t0 = 5e-6
let ev = 0
foreach q 0.8 8 80 160
  let t1 = t0+3e-6
  meas tran base find v(shape) at=$&t0
  meas tran pk max v(shape) from=$&t0 to=$&t1
  meas tran pkbase find v(peak) at=$&t0
  let tm = t0+4.9e-6
  meas tran held find v(peak) at=$&tm
  let g = 1000*(pk-base)/$q
  let gh = 1000*(held-pkbase)/$q
  let ev = ev+1
  echo "shape_gain_$&ev = $&g"
  echo "held_gain_$&ev = $&gh"
  let t0 = t0+10e-6
end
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
.endc
.end
