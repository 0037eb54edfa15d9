Orgion quiescent power from an idle transient
.include "../circuits/orgion.spice"
.include "fixture.spice"
.param ileak=0

vth vth 0 2.5
vstep vstep 0 0
vhold hold 0 0
vinject inject 0 0
vreset reset 0 0

.tran 10n 20u
.meas tran supply_avg avg i(vsupply) from=10u to=20u
.meas tran logic_avg avg i(vlogic) from=10u to=20u
.meas tran supply_ua param='-supply_avg*1e6'
.meas tran power_uw param='(-supply_avg*vdd - logic_avg*vdd_logic + 0.5e-6*vdd)*1e6'
.end
