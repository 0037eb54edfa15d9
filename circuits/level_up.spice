* Orgion level shifter, VDDL logic to VDD logic, non-inverting

.subckt level_up VDD VDDL VSS A Y

* Input inverter on VDDL
XMinp abar A VDDL VDDL sg13_lv_pmos w=1u l=0.13u     $ thin oxide, switches at 1.08 V
XMinn abar A VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ thin oxide, switches at 1.08 V

* Cross-coupled latch on VDD
* The pull-downs see only VDDL on their gates, so they are wide and the
* PMOS loads long and narrow to keep the ratio safe at slow_cold.
XMpdn  latchb A    VSS VSS sg13_hv_nmos w=4u l=0.5u   $ wide: 1.08 V gate drive must win over the PMOS
XMpdp  latch  abar VSS VSS sg13_hv_nmos w=4u l=0.5u   $ wide: as above
XMpun  latchb latch  VDD VDD sg13_hv_pmos w=0.5u l=1u $ weak load, ratioed against the pull-down
XMpup  latch  latchb VDD VDD sg13_hv_pmos w=0.5u l=1u $ weak load, ratioed against the pull-down

* Output inverter on VDD
XMoutp Y latchb VDD VDD sg13_hv_pmos w=2u l=0.5u      $ drives the injector and reset switches
XMoutn Y latchb VSS VSS sg13_hv_nmos w=1u l=0.5u      $ drives the injector and reset switches

* Wire load estimates
Cwabar abar VSS 2f
Cwy    Y    VSS 5f
.ends level_up
