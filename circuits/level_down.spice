* Orgion level shifter, VDD logic to VDDL logic, non-inverting

.subckt level_down VDD VDDL VSS A Y

* Thick-oxide inverter on VDDL
* The gates take the full VDD swing. With A at VDD the PMOS gate stands above
* its VDDL source, so the stage draws no static current in either state.
XMinp ybar A VDDL VDDL sg13_hv_pmos w=2u l=0.5u      $ thick oxide for VDD on the gate, wide for 1.08 V drive
XMinn ybar A VSS VSS sg13_hv_nmos w=0.5u l=0.5u      $ thick oxide for VDD on the gate

* Output inverter on VDDL
XMoutp Y ybar VDDL VDDL sg13_lv_pmos w=1u l=0.13u    $ thin oxide, standard-cell drive
XMoutn Y ybar VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ thin oxide, standard-cell drive

* Wire load estimates
Cwybar ybar VSS 2f
Cwy    Y    VSS 5f
.ends level_down
