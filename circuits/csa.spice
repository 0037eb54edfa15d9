* Folded-cascode charge amplifier with PMOS input and MOS feedback
.subckt csa VDD VSS IN INREF OUT VREF MFG BOOSTP BOOSTN IREFP IREFN

* reference diodes
XMPR IREFP IREFP VDD VDD sg13_hv_pmos w=2u l=4u ng=1       $ L 4u: mirror accuracy at 0.25 uA
XMNR IREFN IREFN VSS VSS sg13_hv_nmos w=2u l=4u ng=1       $ L 4u: matches the folding sinks

* tail
XMT CS IREFP VDD VDD sg13_hv_pmos w=48u l=4u ng=24       $ 24x reference: 6 uA tail
XMTB CS BOOSTP VDD VDD sg13_hv_pmos w=228u l=0.5u ng=114 $ 28.5x boost clamp: 114 uA peak

* input pair
XM1 FOLD1 IN CS VDD sg13_hv_pmos w=60u l=1u ng=6         $ W/L 60: weak inversion at 3 uA for noise
XM2 FOLD2 INREF CS VDD sg13_hv_pmos w=60u l=1u ng=6      $ matches the IN device

* folding sinks
XMN1 FOLD1 IREFN VSS VSS sg13_hv_nmos w=26u l=4u ng=13     $ 13x: 3.25 uA plus 0.25 uA from the boost device, L 4u for low 1/f
XMN2 FOLD2 IREFN VSS VSS sg13_hv_nmos w=26u l=4u ng=13     $ matches MN1
XMNB1 FOLD1 BOOSTN VSS VSS sg13_hv_nmos w=57.5u l=0.5u ng=23 $ 5.75x boost diode: 60% of the tail step, short L for a fast gate
XMNB2 FOLD2 BOOSTN VSS VSS sg13_hv_nmos w=57.5u l=0.5u ng=23 $ 5.75x boost diode: 60% of the tail step, short L for a fast gate

* cascodes
XMC1 OUT VCN FOLD1 VSS sg13_hv_nmos w=10u l=1u ng=2      $ wide: small gate swing at 12 uA boosted
XMC2 MIR VCN FOLD2 VSS sg13_hv_nmos w=10u l=1u ng=2      $ matches MC1

* cascoded mirror load
XMP2 MIRT MIRT VDD VDD sg13_hv_pmos w=40u l=1u ng=8      $ wide: weak inversion up to 12 uA keeps OUT headroom
XMPC2 MIR MIR MIRT VDD sg13_hv_pmos w=40u l=1u ng=8      $ cascode diode sets the output cascode gate
XMP1 OUTT MIRT VDD VDD sg13_hv_pmos w=40u l=1u ng=8      $ matches MP2
XMPC1 OUT MIR OUTT VDD sg13_hv_pmos w=40u l=1u ng=8      $ matches MPC2

* branch boost
* Most of the 11 uA that each branch gains under boost is fed from these sources, so the
* mirror does not have to slew with it and OUT stays put when the boost turns on.
XMPB1 OUTT BOOSTP VDD VDD sg13_hv_pmos w=30u l=0.5u ng=15 $ 0.75x boost clamp: 15 uA, nearly all of the branch step
XMPB2 MIRT BOOSTP VDD VDD sg13_hv_pmos w=30u l=0.5u ng=15 $ matches MPB1

* cascode gate bias
XMVC VCN IREFP VDD VDD sg13_hv_pmos w=2u l=4u ng=1         $ 0.25 uA into the diode stack
XMVC1 VCN VCN VCNL VSS sg13_hv_nmos w=2u l=4u ng=1       $ two diodes put FOLD near 0.6 V
XMVC2 VCNL VCNL VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* feedback capacitor
XCF1 OUT IN cap_cmim w=8.1u l=8.1u                       $ unit cell, 100 fF
XCF2 OUT IN cap_cmim w=8.1u l=8.1u                       $ unit cell, 100 fF

* feedback MOS stack, source at IN
XMF1 MF1 MFG IN VSS sg13_hv_nmos w=0.3u l=10u ng=1       $ four 10u segments: 40u total, about 2 MOhm at rest
XMF2 MF2 MFG MF1 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMF3 MF3 MFG MF2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMF4 OUT MFG MF3 VSS sg13_hv_nmos w=0.3u l=10u ng=1

* feedback replica carrying I_F
XMIF MFG IREFP VDD VDD sg13_hv_pmos w=1.6u l=4u ng=1       $ 0.8x reference: I_F 0.2 uA
XMR1 MR1 MFG VREF VSS sg13_hv_nmos w=0.3u l=10u ng=1     $ copy of the MF stack
XMR2 MR2 MFG MR1 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMR3 MR3 MFG MR2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMR4 MFG MFG MR3 VSS sg13_hv_nmos w=0.3u l=10u ng=1

* wire load estimates
CWCS CS VSS 5f
CWF1 FOLD1 VSS 3f
CWF2 FOLD2 VSS 3f
CWMFG MFG VSS 5f
.ends csa
