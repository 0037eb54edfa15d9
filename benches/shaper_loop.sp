* shaper amplifier loops: phase margin
.include "../circuits/shaper.spice"

.param ileak=0

vdd vdd 0 {vdd}
vref_src vref 0 dc 1.0 ac 0
vbase_src vbase_s 0 0.6
rvbase vbase_s vbase 1k
cvbase vbase 0 100p
irefp irefp 0 0.1u
irefn 0 irefn 0.1u
ix 0 x dc {2*ileak} ac 0
cpz x 0 0.45p

xdut vdd 0 x vref vbase shape irefp irefn shaper

.control
set noaskquit
* buffer regulator: X follows VREF with unity feedback, so T = H/(1-H)
alter vref_src ac = 1
ac dec 40 1k 1g
let h = v(x)/v(vref)
let t = h/(1-h)
let tmag = mag(t)
meas ac fc when tmag=1 fall=1
let ph = 180/pi*cph(t)
meas ac phc find ph when tmag=1 fall=1
print fc phc
wrdata /tmp/shp/loopx.txt tmag ph
.endc
.end
