Orgion bias: output currents, supply current and supply ramp
.include "../circuits/bias.spice"

* Supplies and master current
Vdd vdd 0 pwl(0 0 10u {vdd} 1 {vdd})
Vblock vdd vddb 0
Ibias 0 ibias 0.5u

Xbias vddb 0 ibias csap csan shpp shpn pkhp pkhn dscp dscn bias

* Diode loads standing in for each block's mirror input
Vacsap vdd scsap 0
XMlcsap csap csap scsap vdd sg13_hv_pmos w=2u l=4u
Vashpp vdd sshpp 0
XMlshpp shpp shpp sshpp vdd sg13_hv_pmos w=1u l=4u
Vapkhp vdd spkhp 0
XMlpkhp pkhp pkhp spkhp vdd sg13_hv_pmos w=1u l=4u
Vadscp vdd sdscp 0
XMldscp dscp dscp sdscp vdd sg13_hv_pmos w=1u l=4u

Vacsan scsan 0 0
XMlcsan csan csan scsan 0 sg13_hv_nmos w=1u l=4u
Vashpn sshpn 0 0
XMlshpn shpn shpn sshpn 0 sg13_hv_nmos w=1u l=8u
Vapkhn spkhn 0 0
XMlpkhn pkhn pkhn spkhn 0 sg13_hv_nmos w=1u l=8u
Vadscn sdscn 0 0
XMldscn dscn dscn sdscn 0 sg13_hv_nmos w=1u l=8u

.control
set wr_singlescale
save i(vacsap) i(vashpp) i(vapkhp) i(vadscp) i(vacsan) i(vashpn) i(vapkhn) i(vadscn) i(vblock)
tran 20n 40u

* Output currents and supply current after the ramp
let n = length(time) - 1
let i_csa_p_ua = i(vacsap)[n]*1e6
let i_csa_n_ua = i(vacsan)[n]*1e6
let i_shp_p_ua = i(vashpp)[n]*1e6
let i_shp_n_ua = i(vashpn)[n]*1e6
let i_pkh_p_ua = i(vapkhp)[n]*1e6
let i_pkh_n_ua = i(vapkhn)[n]*1e6
let i_dsc_p_ua = i(vadscp)[n]*1e6
let i_dsc_n_ua = i(vadscn)[n]*1e6
let supply_ua = i(vblock)[n]*1e6
print i_csa_p_ua i_csa_n_ua i_shp_p_ua i_shp_n_ua i_pkh_p_ua i_pkh_n_ua i_dsc_p_ua i_dsc_n_ua supply_ua

* Settling: last time any output is more than 1% from its final value
let e1 = abs(i(vacsap)*1e6/i_csa_p_ua - 1)
let e2 = abs(i(vacsan)*1e6/i_csa_n_ua - 1)
let e3 = abs(i(vashpp)*1e6/i_shp_p_ua - 1)
let e4 = abs(i(vashpn)*1e6/i_shp_n_ua - 1)
let e5 = abs(i(vapkhp)*1e6/i_pkh_p_ua - 1)
let e6 = abs(i(vapkhn)*1e6/i_pkh_n_ua - 1)
let e7 = abs(i(vadscp)*1e6/i_dsc_p_ua - 1)
let e8 = abs(i(vadscn)*1e6/i_dsc_n_ua - 1)
let worst = max(max(max(e1, e2), max(e3, e4)), max(max(e5, e6), max(e7, e8)))
meas tran tsettle when worst=0.01 fall=last
let settle_us = tsettle*1e6
print settle_us

* Line regulation over the whole supply range
dc Vdd 3.0 3.6 0.05
let s1 = (vecmax(i(vacsap)) - vecmin(i(vacsap)))/mean(i(vacsap))
let s2 = (vecmax(i(vacsan)) - vecmin(i(vacsan)))/mean(i(vacsan))
let s3 = (vecmax(i(vashpp)) - vecmin(i(vashpp)))/mean(i(vashpp))
let s4 = (vecmax(i(vashpn)) - vecmin(i(vashpn)))/mean(i(vashpn))
let s5 = (vecmax(i(vapkhp)) - vecmin(i(vapkhp)))/mean(i(vapkhp))
let s6 = (vecmax(i(vapkhn)) - vecmin(i(vapkhn)))/mean(i(vapkhn))
let s7 = (vecmax(i(vadscp)) - vecmin(i(vadscp)))/mean(i(vadscp))
let s8 = (vecmax(i(vadscn)) - vecmin(i(vadscn)))/mean(i(vadscn))
let line_spread_pct = 100*max(max(max(s1, s2), max(s3, s4)), max(max(s5, s6), max(s7, s8)))
print line_spread_pct
.endc
.end
