* peak hold reset: release offset and recovery after a full-scale event
.include "../circuits/shaper.spice"
.include "../circuits/peak_hold.spice"
.include "../circuits/discriminator.spice"

.param ileak=0
.param tw=20.5n

vdd vdd 0 {vdd}
vref_src vref_s 0 1.0
rvref vref_s vref 1k
cvref vref 0 100p
vbase_src vbase_s 0 0.6
rvbase vbase_s vbase 1k
cvbase vbase 0 100p
vth_src vth_s 0 2.9
rvth vth_s vth 1k
cvth vth 0 100p
irefp_shaper irefp_sh 0 0.1u
irefn_shaper 0 irefn_sh 0.1u
irefp_peak irefp_pk 0 0.1u
irefn_peak 0 irefn_pk 0.1u
irefp_disc irefp_dc 0 0.1u
irefn_disc 0 irefn_dc 0.1u

* 0.8 fC at 5 us, 160 fC at 10 us, 8 fC at 17.4 us
ix 0 x pwl(0 0
+ 5u 0 5.002u {1.6f/tw} 5.02u {1.6f/tw} 5.023u 0
+ 10u 0 10.002u {320f/tw} 10.02u {320f/tw} 10.023u 0
+ 17.4u 0 17.402u {16f/tw} 17.42u {16f/tw} 17.423u 0)
ileakx 0 x {2*ileak}
cpz x 0 0.45p

* released at 2 us; then 2.4 us of reset from 12 us, released 3 us before the small event
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.003u 0 12u 0 12.003u {vdd} 14.4u {vdd} 14.403u 0)
rrst rst reset 1k

cpeak peak 0 0.5p
chit hit 0 5f

xshaper vdd 0 x vref vbase shape irefp_sh irefn_sh shaper
xpeak vdd 0 shape reset peak irefp_pk irefn_pk peak_hold
xdisc vdd 0 shape vth hit irefp_dc irefn_dc discriminator

.control
set noaskquit
optran 1 1 1 100n 60u 0
set worst_recovery = 0
foreach il 0 100n
  alterparam ileak = $il
  reset
  tran 2n 22u
  meas tran pk_before find v(peak) at=4.95u
  meas tran sh_before find v(shape) at=4.95u
  meas tran sh_small max v(shape) from=5u to=7u
  meas tran pk_small find v(peak) at=9.9u
  meas tran sh_after max v(shape) from=17.4u to=19.4u
  meas tran pk_after find v(peak) at=21.9u
  meas tran pk_before2 find v(peak) at=17.35u
  meas tran sh_before2 find v(shape) at=17.35u
  let release_mv = 1000*(pk_before-sh_before)
  let small_error_mv = 1000*(pk_small-sh_small)
  let recovery_offset_mv = 1000*(pk_before2-sh_before2)
  let recovery_error_mv = 1000*(pk_after-sh_after)
  let recovery_abs = abs(recovery_error_mv)
  if recovery_abs > $worst_recovery
    set worst_recovery = $&recovery_abs
  end
  if $il = 0
    echo "release_offset_mv = $&release_mv"
    echo "small_held_error_mv = $&small_error_mv"
    echo "after_fullscale_offset_mv = $&recovery_offset_mv"
    echo "after_fullscale_held_error_mv = $&recovery_error_mv"
  else
    echo "release_offset_leak_mv = $&release_mv"
    echo "small_held_error_leak_mv = $&small_error_mv"
    echo "after_fullscale_offset_leak_mv = $&recovery_offset_mv"
    echo "after_fullscale_held_error_leak_mv = $&recovery_error_mv"
  end
end
echo "after_full_scale_error_mv = $worst_recovery"
.endc
.end
