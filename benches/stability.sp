Orgion loop phase margins: CSA at rest and boosted, shaper loops, peak hold in tracking
.include "../circuits/csa_core.spice"
.include "../circuits/csa.spice"
.include "../circuits/bias_scaler.spice"
.include "../circuits/pole_zero.spice"
.include "../circuits/test_injector.spice"
.include "../circuits/shaper.spice"
.include "../circuits/peak_hold.spice"

.param ileak=0 iload=1u vshape=1.2

vsupply vdd 0 {vdd}

* CSA core loaded by the real shaper at X
vref_core vref_core_source 0 1.0
rref_core vref_core_source vref_core 1k
cref_core vref_core 0 10p
vbase_core vbase_core_source 0 0.6
rbase_core vbase_core_source vbase_core 1k
cbase_core vbase_core 0 100p
vstep_core vstep_core 0 0
icsa_p csa_p 0 0.25u
icsa_n vdd csa_n 0.25u
ishp_p1 shp_p1 0 0.1u
ishp_n1 vdd shp_n1 0.1u
vinject_core inject_core 0 0
vhold hold_source 0 0
rhold hold_source hold 1k
cdet in 0 2p
* Two current injections: with the drive at IN, v(out)/v(in) is the amplifier gain, because IN only feeds
* the input gate; with the drive at OUT, v(in)/v(out) is the feedback divider.
iac_in 0 in dc 0 ac 1
iac_out 0 out dc 0 ac 0
xcore vdd 0 in vref_core vstep_core inject_core hold out x_core inref_core csa_p csa_n csa_core
xshaper_core vdd 0 x_core inref_core vbase_core shape_core shp_p1 shp_n1 shaper
cshape_core shape_core 0 30f

* shaper loops, with the pole-zero capacitance on X
vref_shaper vref_shaper_source 0 dc 1.0 ac 0
rref_shaper vref_shaper_source vref_shaper 1k
vbase_shaper vbase_shaper_source 0 0.6
rbase_shaper vbase_shaper_source vbase_shaper 1k
cbase_shaper vbase_shaper 0 100p
ishp_p2 shp_p2 0 0.1u
ishp_n2 vdd shp_n2 0.1u
ix 0 x dc {2*ileak} ac 0
cpz x 0 0.45p
xshaper vdd 0 x vref_shaper vbase_shaper shape irefp_dummy irefn_dummy shaper
cshape shape 0 30f
ishp_p3 irefp_dummy 0 0.1u
ishp_n3 vdd irefn_dummy 0.1u

* peak hold in tracking, with a load that keeps the charger conducting
vshape_peak shape_peak_source 0 dc {vshape} ac 0
rshape_peak shape_peak_source shape_peak 1k
vreset_peak reset_peak 0 0
ipkh_p pkh_p 0 0.1u
ipkh_n vdd pkh_n 0.1u
cload peak 0 0.5p
iload peak 0 {iload}
xpeak vdd 0 shape_peak reset_peak peak pkh_p pkh_n peak_hold

.control
set noaskquit

* Shaper: both loops have unity feedback onto a node the bench reaches (the regulator makes X follow VREF,
* the V-to-I makes FS follow V1), so T = H/(1-H) from the closed-loop transfer H. A failed meas keeps
* its old value, so the crossing is preset to -1 and a loop with no unity crossing stops the run.
set shaper_worst = 180
foreach il 0 100n
  alterparam ileak = $il
  reset
  alter vref_shaper acmag = 1
  alter iac_in acmag = 0
  ac dec 40 100 1g
  let h = v(x)/v(vref_shaper)
  let tl = h/(1-h)
  let tmag = mag(tl)
  let ph = 180/pi*cph(tl)
  let fc = -1
  meas ac fc when tmag=1 fall=1
  meas ac phc find ph when tmag=1 fall=1
  if fc < 0
    echo "Error: the regulator loop has no unity crossing"
  end
  let pm = 180+phc-360*ceil(phc/360)
  echo "loop regulator ileak=$il fc=$&fc pm=$&pm"
  if pm < $shaper_worst
    set shaper_worst = $&pm
  end
  alter vref_shaper acmag = 0
  alter ix acmag = 1
  ac dec 40 100 1g
  let h = v(xshaper.fs)/v(xshaper.v1)
  let tl = h/(1-h)
  let tmag = mag(tl)
  let ph = 180/pi*cph(tl)
  let fc = -1
  meas ac fc when tmag=1 fall=1
  meas ac phc find ph when tmag=1 fall=1
  if fc < 0
    echo "Error: the follower loop has no unity crossing"
  end
  let pm = 180+phc-360*ceil(phc/360)
  echo "loop follower ileak=$il fc=$&fc pm=$&pm"
  if pm < $shaper_worst
    set shaper_worst = $&pm
  end
  alter ix acmag = 0
end
echo "shaper_pm_deg = $shaper_worst"

* Peak hold: the OTA compares FB with SHAPE, so FB/SHAPE = T/(1+T). A case with no unity crossing
* leaves the sentinel in fc and fails the figure.
set peak_worst = 180
set peak_failed = 0
foreach il 0.15u 1u 5u 17u
  foreach vs 0.6 1.2 2.2
    alterparam iload = $il
    alterparam vshape = $vs
    alterparam ileak = 0
    reset
    alter iac_in acmag = 0
    alter vshape_peak acmag = 1
    ac dec 40 1k 1g
    let h = v(xpeak.fb)/v(shape_peak)
    let tl = h/(1-h)
    let tmag = mag(tl)
    let ph = 180/pi*cph(tl)
    let fc = -1
    let phc = -1e9
    meas ac fc when tmag=1 fall=1
    meas ac phc find ph when tmag=1 fall=1
    if fc < 0
      set peak_failed = 1
      echo "loop peak iload=$il shape=$vs has no unity crossing"
    else
      let pm = 180+phc-360*ceil(phc/360)
      echo "loop peak iload=$il shape=$vs fc=$&fc pm=$&pm"
      if pm < $peak_worst
        set peak_worst = $&pm
      end
    end
  end
end
if $peak_failed = 1
  echo "peak_pm_deg = failed"
else
  echo "peak_pm_deg = $peak_worst"
end

* CSA at rest, then with the boost held on through HOLD. The boosted loop phase climbs through
* +180 deg near 400 kHz, where the loop gain is about 200, because the shaper's regulator couples X
* back onto the reference gate, so the margin is wrapped into -180..180 as for the shaper loops.
alterparam iload = 1u
alterparam vshape = 1.2
reset
alter vshape_peak acmag = 0
op
let supply = v(vdd)
set supply_volts = "$&supply"
foreach hold 0 $supply_volts
  alter vhold dc = $hold
  alter iac_in acmag = 1
  alter iac_out acmag = 0
  ac dec 40 1k 1g
  let gain_amp = v(out)/v(in)
  set amplifier_plot = $curplot
  alter iac_in acmag = 0
  alter iac_out acmag = 1
  ac dec 40 1k 1g
  let loop = -(v(in)/v(out))*{$amplifier_plot}.gain_amp
  let loop_mag = mag(loop)
  let loop_ph = 180/pi*cph(loop)
  let f_unity = -1
  meas ac f_unity when loop_mag=1 fall=1
  meas ac ph_unity find loop_ph at=f_unity
  if f_unity < 0
    echo "Error: the CSA loop at HOLD=$hold has no unity crossing"
  end
  let pm = 180 + ph_unity - 360*ceil(ph_unity/360)
  if $hold = 0
    echo "csa_pm_deg = $&pm"
    echo "csa_unity_hz = $&f_unity"
  else
    echo "csa_boost_pm_deg = $&pm"
    echo "csa_boost_unity_hz = $&f_unity"
  end
end
.endc
.end
