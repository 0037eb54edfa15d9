* discriminator: trip points, hysteresis and delay
.include "../circuits/discriminator.spice"

vdd vdd 0 {vdd}
irefp irefp 0 0.1u
irefn 0 irefn 0.1u
vth_src vths 0 0.65
rvth vths vth 1k
cvth vth 0 100p
* slow ramp across the threshold and back, then a 20 mV step above it
vsh_src shs 0 pwl(0 0.62 2u 0.62 42u 0.68 82u 0.62 90u 0.62 90.01u 0.67 95u 0.67 95.01u 0.62)
rsh shs shape 1k
* level shifter input stand-in
chit hit 0 5f

xdut vdd 0 shape vth hit irefp irefn discriminator

.control
set noaskquit
optran 1 1 1 100n 20u 0
tran 5n 100u
meas tran t_up when v(hit)={vdd/2} rise=1
meas tran t_dn when v(hit)={vdd/2} fall=1
meas tran t_step when v(hit)={vdd/2} rise=2
meas tran hit_high max v(hit) from=20u to=40u
meas tran hit_low min v(hit) from=0 to=2u
let trip_up = 0.62+(t_up-2e-6)*0.06/40e-6
let trip_dn = 0.68-(t_dn-42e-6)*0.06/40e-6
let disc_offset_mv = 1000*((trip_up+trip_dn)/2-0.65)
let disc_hyst_mv = 1000*(trip_up-trip_dn)
let disc_delay_ns = 1e9*(t_step-90e-6)
echo "disc_offset_mv = $&disc_offset_mv"
echo "disc_hyst_mv = $&disc_hyst_mv"
echo "disc_delay_ns = $&disc_delay_ns"
echo "hit_high_v = $&hit_high"
echo "hit_low_v = $&hit_low"
.endc
.end
