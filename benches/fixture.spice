* Channel fixture: supplies, references, 2 pF detector and the converter's load

* supplies; ramp=1 brings both up from zero between 1 and 11 us
.param ramp=0
vsupply vdd_source 0 pwl(0 {vdd*(1-ramp)} 1u {vdd*(1-ramp)} 11u {vdd})
rsupply vdd_source vdd 1
csupply vdd 0 1n
vlogic vddl_source 0 pwl(0 {vdd_logic*(1-ramp)} 1u {vdd_logic*(1-ramp)} 11u {vdd_logic})
rlogic vddl_source vddl 1

* references through their source impedance
vref_source vref_source 0 1.0
rref vref_source vref 1k
cref_bypass vref 0 100p
vbase_source vbase_source 0 0.6
rbase vbase_source vbase 1k
cbase_bypass vbase 0 100p
ibias vdd ibias 0.5u

* detector: 2 pF, signal through the sense source, DC leakage out of IN
cdet in 0 2p
vsense in det 0
ileak in 0 dc {ileak}

* converter input buffer
cload peak 0 0.5p

xdut vdd 0 vddl in ibias vref vbase vth vstep peak inject reset hit hold orgion
