* peak hold reset: settling after full scale and overload, drift after release, recovery for a small event
.include "../circuits/shaper.spice"
.include "../circuits/peak_hold.spice"
.include "../circuits/discriminator.spice"

.param ileak=0 qbig=160f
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

* large event at 5 us, 8 fC at 7.5 us, large event again at 10 us
ix 0 x pwl(0 0
+ 5u 0 5.002u {2*qbig/tw} 5.02u {2*qbig/tw} 5.023u 0
+ 7.5u 0 7.502u {16f/tw} 7.52u {16f/tw} 7.523u 0
+ 10u 0 10.002u {2*qbig/tw} 10.02u {2*qbig/tw} 10.023u 0)
ileakx 0 x {2*ileak}
cpz x 0 0.45p

* Released at 3 us. Each large event is followed 1.8 us later by a 0.5 us reset; the first is released
* 0.2 us before the 8 fC event, the second is followed by 2 us without an event.
vrst rst 0 pwl(0 {vdd} 3u {vdd} 3.003u 0
+ 6.8u 0 6.803u {vdd} 7.3u {vdd} 7.303u 0
+ 11.8u 0 11.803u {vdd} 12.3u {vdd} 12.303u 0)
rrst rst reset 1k

cpeak peak 0 0.5p
chit hit 0 5f

xshaper vdd 0 x vref vbase shape irefp_sh irefn_sh shaper
xpeak vdd 0 shape reset peak irefp_pk irefn_pk peak_hold
xdisc vdd 0 shape vth hit irefp_dc irefn_dc discriminator

.control
set noaskquit
optran 1 1 1 100n 60u 0
set failed = 0
set worst_settle = 0
set worst_drift = 0
set worst_recovery = 0
foreach q 160f 300f
  foreach il 0 100n
    alterparam qbig = $q
    alterparam ileak = $il
    reset
    tran 2n 14.3u

    * A failed meas keeps the sentinel, so it can never pass on an old value.
    let sentinel = -1e9
    let pk_end1 = sentinel
    let sh_end1 = sentinel
    let pk_end2 = sentinel
    let sh_end2 = sentinel
    let sh_small = sentinel
    let pk_small = sentinel
    let pk_rel1 = sentinel
    let pk_hi1 = sentinel
    let pk_lo1 = sentinel
    let pk_rel2 = sentinel
    let pk_hi2 = sentinel
    let pk_lo2 = sentinel
    meas tran pk_end1 find v(peak) at=7.299u
    meas tran sh_end1 find v(shape) at=7.299u
    meas tran pk_end2 find v(peak) at=12.299u
    meas tran sh_end2 find v(shape) at=12.299u
    meas tran sh_small max v(shape) from=7.5u to=9.5u
    meas tran pk_small find v(peak) at=9.5u
    meas tran pk_rel1 find v(peak) at=2.998u
    meas tran pk_hi1 max v(peak) from=3u to=5u
    meas tran pk_lo1 min v(peak) from=3u to=5u
    meas tran pk_rel2 find v(peak) at=12.298u
    meas tran pk_hi2 max v(peak) from=12.3u to=14.3u
    meas tran pk_lo2 min v(peak) from=12.3u to=14.3u
    let found = vector(12)
    let found[0] = pk_end1
    let found[1] = sh_end1
    let found[2] = pk_end2
    let found[3] = sh_end2
    let found[4] = sh_small
    let found[5] = pk_small
    let found[6] = pk_rel1
    let found[7] = pk_hi1
    let found[8] = pk_lo1
    let found[9] = pk_rel2
    let found[10] = pk_hi2
    let found[11] = pk_lo2
    if vecmin(found) < -1e8
      set failed = 1
    end

    * settling at the end of each reset
    let errors = vector(2)
    let errors[0] = abs(pk_end1-sh_end1)
    let errors[1] = abs(pk_end2-sh_end2)
    let settle = 1000*vecmax(errors)
    if settle > $worst_settle
      set worst_settle = $&settle
    end

    * movement over 2 us after release, from the level just before it
    let moves = vector(4)
    let moves[0] = abs(pk_hi1-pk_rel1)
    let moves[1] = abs(pk_lo1-pk_rel1)
    let moves[2] = abs(pk_hi2-pk_rel2)
    let moves[3] = abs(pk_lo2-pk_rel2)
    let drift = 1000*vecmax(moves)
    if drift > $worst_drift
      set worst_drift = $&drift
    end

    * 8 fC held against the top of SHAPE
    let recovery = 1000*abs(pk_small-sh_small)
    if recovery > $worst_recovery
      set worst_recovery = $&recovery
    end

    let settle_after_event1_mv = 1000*(pk_end1-sh_end1)
    let settle_after_event2_mv = 1000*(pk_end2-sh_end2)
    let small_held_error_mv = 1000*(pk_small-sh_small)
    echo "case q=$q ileak=$il settle $&settle_after_event1_mv $&settle_after_event2_mv mV, drift $&drift mV, 8 fC held error $&small_held_error_mv mV"
  end
end
if $failed = 1
  echo "reset_error_mv = failed"
  echo "release_drift_mv = failed"
  echo "after_full_scale_error_mv = failed"
else
  echo "reset_error_mv = $worst_settle"
  echo "release_drift_mv = $worst_drift"
  echo "after_full_scale_error_mv = $worst_recovery"
end
.endc
.end
