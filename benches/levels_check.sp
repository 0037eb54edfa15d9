Orgion level shifters: delays and static supply currents

.include "../circuits/level_up.spice"
.include "../circuits/level_down.spice"

* Supplies, each block on its own ammeters
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vupa vdd vdd_up 0
Vupl vddl vddl_up 0
Vdna vdd vdd_dn 0
Vdnl vddl vddl_dn 0

* Stimuli through 1 kOhm, 2 ns edges
Vsup src_up 0 pulse(0 {vdd_logic} 100n 2n 2n 500n 1u)
Rsup src_up a_up 1k
Vsdn src_dn 0 pulse(0 {vdd} 100n 2n 2n 500n 1u)
Rsdn src_dn a_dn 1k

Xup vdd_up vddl_up 0 a_up y_up level_up
Xdn vdd_dn vddl_dn 0 a_dn y_dn level_down

* Loads: injector and reset switch gates, sequencer input
Cyup y_up 0 20f
Cydn y_dn 0 10f

.control
save v(vdd) v(vddl) v(a_up) v(y_up) v(a_dn) v(y_dn) i(vupa) i(vupl) i(vdna) i(vdnl)
tran 0.2n 1.2u

* Delays, 50% to 50% of each side's swing
let half_vdd = v(vdd)[0]/2
let half_vddl = v(vddl)[0]/2
meas tran up_rise_s trig v(a_up) val=$&half_vddl rise=1 targ v(y_up) val=$&half_vdd rise=1
meas tran up_fall_s trig v(a_up) val=$&half_vddl fall=1 targ v(y_up) val=$&half_vdd fall=1
meas tran down_rise_s trig v(a_dn) val=$&half_vdd rise=1 targ v(y_dn) val=$&half_vddl rise=1
meas tran down_fall_s trig v(a_dn) val=$&half_vdd fall=1 targ v(y_dn) val=$&half_vddl fall=1
let up_rise_delay_ns = up_rise_s*1e9
let up_fall_delay_ns = up_fall_s*1e9
let down_rise_delay_ns = down_rise_s*1e9
let down_fall_delay_ns = down_fall_s*1e9
print up_rise_delay_ns up_fall_delay_ns down_rise_delay_ns down_fall_delay_ns

* Static currents with the input high and low
meas tran iupa_high find i(vupa) at=550n
meas tran iupa_low find i(vupa) at=1.05u
meas tran iupl_high find i(vupl) at=550n
meas tran iupl_low find i(vupl) at=1.05u
meas tran idna_high find i(vdna) at=550n
meas tran idna_low find i(vdna) at=1.05u
meas tran idnl_high find i(vdnl) at=550n
meas tran idnl_low find i(vdnl) at=1.05u
let up_static_na = 1e9*(max(abs(iupa_high), abs(iupa_low)) + max(abs(iupl_high), abs(iupl_low)))
let down_static_na = 1e9*(max(abs(idna_high), abs(idna_low)) + max(abs(idnl_high), abs(idnl_low)))
print up_static_na down_static_na
.endc
.end
