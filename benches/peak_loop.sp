* peak hold loop in tracking: phase margin
.include "../circuits/peak_hold.spice"

.param iload=1u vshape=1.2

vdd vdd 0 {vdd}
vsh_src shs 0 dc {vshape} ac 1
rsh shs shape 1k
vrst reset 0 0
irefp irefp 0 0.1u
irefn 0 irefn 0.1u
* converter input buffer and the test load that keeps the charger conducting
cload peak 0 0.5p
iload peak 0 {iload}

xdut vdd 0 shape reset peak irefp irefn peak_hold

.control
set noaskquit
let worst = 180
set failed = 0
foreach il 0.15u 1u 5u 17u
  foreach vs 0.6 1.2 2.2
    alterparam iload = $il
    alterparam vshape = $vs
    reset
    ac dec 40 1k 1g
    * the OTA compares FB with SHAPE, so FB/SHAPE = T/(1+T)
    let h = v(xdut.fb)/v(shape)
    let tl = h/(1-h)
    let tmag = mag(tl)
    let ph = 180/pi*cph(tl)
    let fc = -1
    let phc = -1e9
    meas ac fc when tmag=1 fall=1
    meas ac phc find ph when tmag=1 fall=1
    if fc < 0
      set failed = 1
      echo "loop iload=$il shape=$vs has no unity crossing"
    else
      let pm = 180+phc-360*ceil(phc/360)
      echo "loop iload=$il shape=$vs fc=$&fc pm=$&pm"
      if pm < worst
        let worst = pm
      end
    end
  end
end
if $failed = 1
  echo "peak_pm_deg = failed"
else
  echo "peak_pm_deg = $&worst"
end
.endc
.end
