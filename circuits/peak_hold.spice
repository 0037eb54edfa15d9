* Orgion peak hold: complementary OTA, limited PMOS charger onto a cap_cmim hold capacitor

.subckt peak_hold VDD VSS SHAPE RESET PEAK IREFP IREFN

* bias references
xmprf IREFP IREFP VDD VDD sg13_hv_pmos w=1u l=4u ng=1     $ L 4u: mirror accuracy for the tails
xmnrf IREFN IREFN VSS VSS sg13_hv_nmos w=1u l=4u ng=1     $ L 4u: mirror accuracy for the tails

* PMOS input pair, active from VSS to about 1.9 V, folded twice so that CG can reach VDD
* The two pull-down outputs on CG are 0.8 of their diodes. In hold CG sits near VDD, so they see
* about 2.5 V more drain voltage than their diodes, and channel-length modulation would otherwise
* leave PEAK about 9 mV above SHAPE. The ratio centres the held error of a small event over the corners.
xmptl PTAIL IREFP VDD VDD sg13_hv_pmos w=2u l=4u ng=2     $ 0.2 uA tail: the PMOS pair alone serves the baseline
xmpin PDA SHAPE PTAIL VDD sg13_hv_pmos w=4u l=1u ng=1     $ weak inversion for gm per current
xmpfb PDB FB PTAIL VDD sg13_hv_pmos w=4u l=1u ng=1        $ matched to the SHAPE side
xmpda PDA PDA VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1         $ narrow mirrors: poles well above the crossover
xmpdb PDB PDB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1         $ diode
xmpmb CG PDB VSS VSS sg13_hv_nmos w=0.4u l=1u ng=1          $ pulls CG down as FB falls below SHAPE, 0.8 of its diode
xmpma PUA PDA VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1         $ turns the SHAPE side around
xmpua PUA PUA VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1         $ diode
xmpmu CG PUA VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1          $ pulls CG up as SHAPE falls below FB

* NMOS input pair, active from about 0.8 V to VDD, also folded
* Neither input device has its drain on CG, because the Miller charge of a CG swing would load
* SHAPE far more for a small event than for a large one.
xmntl NTAIL IREFN VSS VSS sg13_hv_nmos w=1u l=4u ng=1     $ 0.1 uA tail
xmnin NDA SHAPE NTAIL VSS sg13_hv_nmos w=1u l=1u ng=1     $ narrow: NTAIL follows FB down at reset and couples into SHAPE
xmnfb NDG FB NTAIL VSS sg13_hv_nmos w=1u l=1u ng=1        $ matched to the SHAPE side
xmnda NDA NDA VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1       $ diode
xmnld NDG NDG VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1       $ diode
xmnmr CG NDG VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1        $ pulls CG up as SHAPE falls below FB
xmnma NDN NDA VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1       $ turns the SHAPE side around
xmndn NDN NDN VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1       $ diode
xmnmd CG NDN VSS VSS sg13_hv_nmos w=0.4u l=1u ng=1        $ pulls CG down as FB falls below SHAPE, 0.8 of its diode

* limited charger
xmlim LIM IREFP VDD VDD sg13_hv_pmos w=20u l=0.5u ng=2    $ limits the charge current to about 25 uA (22 uA at slow_cold)
xmch FB CG CHS VDD sg13_hv_pmos w=8u l=0.5u ng=2          $ charger, short and wide to reach the limit with little gate drive
xrchs LIM CHS VSS rppd w=0.5u l=28u b=1                   $ about 30 kOhm degeneration: the loop gain grows 2x, not 6x, from 1 to 17 uA
* The OTA senses the charger side of Rlead, so the charge current adds a lead term and the
* two integrators at CG and PEAK keep a phase margin. No current flows in Rlead once PEAK holds.
xrlead FB PEAK VSS rppd w=0.5u l=9u b=3                   $ about 20 kOhm: zero near 5 MHz with the hold and load capacitance
xchold PEAK VSS cap_cmim w=25.8u l=25.8u                  $ 1 pF hold capacitor

* Reset. A transconductor of its own, biased only while RESET is high, sinks from FB down to about
* 48 mV below SHAPE, set by the IR drop in the FB side. CG is clamped to a charger replica meanwhile, so
* after release the tracking loop acquires the last millivolts from below and stops on its own cut-off,
* as at the top of an event. The stop is about four sigma of the reset pair's offset below SHAPE.
xmrsi RESETB RESET VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1  $ reset inverter
xmrsp RESETB RESET VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xmrtl RTS IREFP VDD VDD sg13_hv_pmos w=0.625u l=0.5u ng=1  $ 0.5 uA tail, during reset only
xmrsw RTAIL RESETB RTS VDD sg13_hv_pmos w=0.5u l=0.5u ng=1  $ small: its overlap couples the RESETB edge into RTAIL
xmrsh RDA SHAPE RTAIL VDD sg13_hv_pmos w=0.5u l=0.5u ng=1  $ small and short: its channel charge kicks SHAPE (about 100 fF) at each edge
xrrof RTAIL RFS VSS rppd w=0.5u l=80u b=1                  $ about 80 kOhm: stop point below SHAPE, flat over corners
xmrfb RDB FB RFS VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
xmrdb RDB RDB VSS VSS sg13_hv_nmos w=2u l=1u ng=1
xmrmb RDA RDB VSS VSS sg13_hv_nmos w=2.2u l=1u ng=1        $ 1.1 of its diode
xmrda RDA RDA VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1      $ rectifies: only FB above SHAPE reaches the sink
xmsink FB RDA VSS VSS sg13_hv_nmos w=32u l=0.5u ng=4       $ 64x its diode: up to 32 uA from the low tail
xmcgc CG RESETB CGD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1    $ CG clamp, during reset only
xmcgd CGD CGD VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2        $ charger replica: CG waits near its threshold
xmrof1 RDA RESETB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1  $ sink gate held at VSS in hold
xmrof2 RDB RESETB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* Slew boost. Near its limit the charger runs in triode with CG a volt or more below its turn-off level,
* and the 0.1 uA tail alone slews CG back too late at the top of a large event. The drop across Rchs
* marks the limit, and a sensor on CHS then adds to the NMOS pair's tail. Its gate stays off CG, whose
* pole sets the loop's margin.
xmsns SNS CHS VDD VDD sg13_hv_pmos w=1u l=1u ng=1           $ passes the 0.1 uA tail at 17 to 20 uA of charge current
xmsnd SNS SNS VSS VSS sg13_hv_nmos w=0.16u l=1u ng=1        $ narrow diode, so the output on NTAIL adds little capacitance
xmsnt NTAIL SNS VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1       $ three times its narrow diode, into the NMOS pair's tail

* wire load estimates
cwpk PEAK VSS 5f
cwcg CG VSS 2f

.ends peak_hold
