* shaper amplifier loops: phase margin
.include "../circuits/shaper.spice"

.param ileak=0

vdd vdd 0 {vdd}
vref_src vref_s 0 dc 1.0 ac 0
rvref vref_s vref 1k
vbase_src vbase_s 0 0.6
rvbase vbase_s vbase 1k
cvbase vbase 0 100p
irefp irefp 0 0.1u
irefn 0 irefn 0.1u
ix 0 x dc {2*ileak} ac 0
cpz x 0 0.45p
* peak hold and discriminator inputs
cshape shape 0 30f

xdut vdd 0 x vref vbase shape irefp irefn shaper

.control
set noaskquit
* Both loops have unity feedback onto an input that is reachable: the regulator makes X follow
* VREF, the V-to-I makes FS follow V1. With H the closed-loop transfer onto the fed-back node,
* the loop gain is T = H/(1-H) exactly, so no loop has to be broken.
foreach il 0 100n
  alterparam ileak = $il
  reset
  alter vref_src ac = 1
  alter ix ac = 0
  ac dec 40 100 1g
  let h = v(x)/v(vref)
  let tl = h/(1-h)
  let tmag = mag(tl)
  let ph = 180/pi*cph(tl)
  meas ac fc when tmag=1 fall=1
  meas ac phc find ph when tmag=1 fall=1
  let pm = 180+phc-360*ceil(phc/360)
  echo "loop regulator ileak=$il fc=$&fc pm=$&pm"
  if $il = 0
    set reg0 = $&pm
  else
    set reg1 = $&pm
  end
  alter vref_src ac = 0
  alter ix ac = 1
  ac dec 40 100 1g
  let h = v(xdut.fs)/v(xdut.v1)
  let tl = h/(1-h)
  let tmag = mag(tl)
  let ph = 180/pi*cph(tl)
  meas ac fc when tmag=1 fall=1
  meas ac phc find ph when tmag=1 fall=1
  let pm = 180+phc-360*ceil(phc/360)
  echo "loop follower ileak=$il fc=$&fc pm=$&pm"
  if $il = 0
    set fol0 = $&pm
  else
    set fol1 = $&pm
  end
end
echo "regulator_pm_deg = $reg0"
echo "regulator_pm_leak_deg = $reg1"
echo "follower_pm_deg = $fol0"
echo "follower_pm_leak_deg = $fol1"
let worst = $reg0
if $reg1 < worst
  let worst = $reg1
end
if $fol0 < worst
  let worst = $fol0
end
if $fol1 < worst
  let worst = $fol1
end
echo "shaper_pm_deg = $&worst"
.endc
.end
