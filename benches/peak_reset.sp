* peak hold reset: return to the held baseline after full scale and overload, drift after release, recovery for a small event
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

* large event at 6.5 us, 8 fC at 9 us, large event again at 11.5 us
ix 0 x pwl(0 0
+ 6.5u 0 6.502u {2*qbig/tw} 6.52u {2*qbig/tw} 6.523u 0
+ 9u 0 9.002u {16f/tw} 9.02u {16f/tw} 9.023u 0
+ 11.5u 0 11.502u {2*qbig/tw} 11.52u {2*qbig/tw} 11.523u 0)
ileakx 0 x {2*ileak}
cpz x 0 0.45p

* Released at 3 us. The first 0.5 us reset has no event before it and sets the held baseline 0.2 us after
* its release, with 2.3 us free of events after it. Each large event is followed 1.8 us later by a 0.5 us
* reset; the first is released 0.2 us before the 8 fC event, the second is followed by 2.2 us without one.
vrst rst 0 pwl(0 {vdd} 3u {vdd} 3.003u 0
+ 3.7u 0 3.703u {vdd} 4.2u {vdd} 4.203u 0
+ 8.3u 0 8.303u {vdd} 8.8u {vdd} 8.803u 0
+ 13.3u 0 13.303u {vdd} 13.8u {vdd} 13.803u 0)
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
set worst_kick = 0
foreach q 160f 300f
  foreach il 0 100n
    alterparam qbig = $q
    alterparam ileak = $il
    reset
    tran 2n 16u

    * A failed meas keeps the sentinel, so it can never pass on an old value.
    let sentinel = -1e9
    let baseline = sentinel
    let pk_after1 = sentinel
    let pk_after2 = sentinel
    let sh_small = sentinel
    let pk_small = sentinel
    let pk_hi1 = sentinel
    let pk_lo1 = sentinel
    let pk_hi2 = sentinel
    let pk_lo2 = sentinel
    let sh_before = sentinel
    let sh_hi = sentinel
    let sh_lo = sentinel
    meas tran baseline find v(peak) at=4.4u
    meas tran pk_after1 find v(peak) at=8.998u
    meas tran pk_after2 find v(peak) at=14u
    meas tran sh_small max v(shape) from=9u to=11u
    meas tran pk_small find v(peak) at=11u
    meas tran pk_hi1 max v(peak) from=4.4u to=6.4u
    meas tran pk_lo1 min v(peak) from=4.4u to=6.4u
    meas tran pk_hi2 max v(peak) from=14u to=16u
    meas tran pk_lo2 min v(peak) from=14u to=16u
    meas tran sh_before find v(shape) at=3.698u
    meas tran sh_hi max v(shape) from=3.7u to=4.7u
    meas tran sh_lo min v(shape) from=3.7u to=4.7u
    let found = vector(12)
    let found[0] = baseline
    let found[1] = pk_after1
    let found[2] = pk_after2
    let found[3] = sh_small
    let found[4] = pk_small
    let found[5] = pk_hi1
    let found[6] = pk_lo1
    let found[7] = pk_hi2
    let found[8] = pk_lo2
    let found[9] = sh_before
    let found[10] = sh_hi
    let found[11] = sh_lo
    if vecmin(found) < -1e8
      set failed = 1
    end

    * PEAK 0.2 us after each reset that follows an event, against the held baseline
    let errors = vector(2)
    let errors[0] = abs(pk_after1-baseline)
    let errors[1] = abs(pk_after2-baseline)
    let settle = 1000*vecmax(errors)
    if settle > $worst_settle
      set worst_settle = $&settle
    end

    * movement over 2 us from the level 0.2 us after release, with no event
    let moves = vector(4)
    let moves[0] = abs(pk_hi1-baseline)
    let moves[1] = abs(pk_lo1-baseline)
    let moves[2] = abs(pk_hi2-pk_after2)
    let moves[3] = abs(pk_lo2-pk_after2)
    let drift = 1000*vecmax(moves)
    if drift > $worst_drift
      set worst_drift = $&drift
    end

    * 8 fC held against the top of SHAPE
    let recovery = 1000*abs(pk_small-sh_small)
    if recovery > $worst_recovery
      set worst_recovery = $&recovery
    end

    * SHAPE kicked by both edges of the reset with no event, up to 0.5 us after release
    let kicks = vector(2)
    let kicks[0] = abs(sh_hi-sh_before)
    let kicks[1] = abs(sh_lo-sh_before)
    let kick = 1000*vecmax(kicks)
    if kick > $worst_kick
      set worst_kick = $&kick
    end

    let after_event1_mv = 1000*(pk_after1-baseline)
    let after_event2_mv = 1000*(pk_after2-baseline)
    let small_held_error_mv = 1000*(pk_small-sh_small)
    echo "case q=$q ileak=$il after reset $&after_event1_mv $&after_event2_mv mV, drift $&drift mV, 8 fC held error $&small_held_error_mv mV, kick $&kick mV"
  end
end
if $failed = 1
  echo "reset_error_mv = failed"
  echo "release_drift_mv = failed"
  echo "after_full_scale_error_mv = failed"
  echo "reset_kick_mv = failed"
else
  echo "reset_error_mv = $worst_settle"
  echo "release_drift_mv = $worst_drift"
  echo "after_full_scale_error_mv = $worst_recovery"
  echo "reset_kick_mv = $worst_kick"
end
.endc
.end
