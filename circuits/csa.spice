* Folded-cascode charge amplifier with PMOS input and MOS feedback
.subckt csa VDD VSS IN INREF OUT VREF MFG BOOSTP BOOSTN BOOSTB IREFP IREFN

* reference diodes
XMPR IREFP IREFP VDD VDD sg13_hv_pmos w=2u l=4u ng=1       $ L 4u: mirror accuracy at 0.25 uA
XMNR IREFN IREFN VSS VSS sg13_hv_nmos w=2u l=4u ng=1       $ L 4u: matches the folding sinks

* tail
XMT CS IREFP VDD VDD sg13_hv_pmos w=50u l=4u ng=25       $ 25x reference: 6.25 uA tail
XRTB BOOSTP BOOSTT VDD rppd w=1u l=25u b=3                    $ about 25 kOhm: with the MTB gate, delays the tail boost to the pace of BOOSTN
XMTB CS BOOSTT VDD VDD sg13_hv_pmos w=228u l=0.5u ng=114 $ 28.5x boost clamp: 114 uA peak

* input pair
* Each side is four unit devices, drawn interleaved. Wide and short for the boosted gm: at the
* 45 uA boosted side current the pair stays near weak inversion, so a current imbalance in the
* boost devices becomes a small offset step on IN.
XM1A FOLD1 IN CS VDD sg13_hv_pmos w=30u l=0.5u ng=3      $ 120u/0.5u a side: gm 0.73 mS boosted, 60 um2 like the first cut for 1/f
XM1B FOLD1 IN CS VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM1C FOLD1 IN CS VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM1D FOLD1 IN CS VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2A FOLD2 INREF CS VDD sg13_hv_pmos w=30u l=0.5u ng=3   $ matches the IN side
XM2B FOLD2 INREF CS VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2C FOLD2 INREF CS VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2D FOLD2 INREF CS VDD sg13_hv_pmos w=30u l=0.5u ng=3

* folding sinks
* Degenerated, because a static imbalance between the sinks is divided by the pair's gm, which
* rises tenfold under boost, so it would step the offset on IN. Most of the headroom under FOLD
* goes into the rppd, which gives less noise per volt than a longer or narrower channel.
* Their own gate reference keeps the scaler's mirrors on IREFN undisturbed.
XMPSR SNK IREFP VDD VDD sg13_hv_pmos w=2u l=4u ng=1        $ 1x reference: 0.25 uA into the sink diode
XMNSR SNK SNK SNR VSS sg13_hv_nmos w=2u l=12u ng=2         $ two fingers of a sink, same L and current density
XRNSR SNR VSS VSS rppd w=0.5u l=46u b=52                   $ about 1.27 MOhm, 12.5x the sink resistor: the same 0.32 V drop
XMN1 FOLD1 SNK SN1 VSS sg13_hv_nmos w=25u l=12u ng=25      $ 12.5x reference: 3.1 uA, half the tail, so the branch keeps the keep-alive share
XRN1 SN1 VSS VSS rppd w=1u l=29u b=12                      $ about 101 kOhm: 0.32 V, sets the noise and the rest current match
XMN2 FOLD2 SNK SN2 VSS sg13_hv_nmos w=25u l=12u ng=25      $ matches MN1
XRN2 SN2 VSS VSS rppd w=1u l=29u b=12

* sink boost
* Four degenerated units a side, each a copy of the BOOSTN diode unit in the bias scaler. The rppd
* drop of about 0.2 V cuts the threshold mismatch by gm R + 1, and the units average the length error.
XMNB1A FOLD1 BOOSTN SB1A VSS sg13_hv_nmos w=28u l=1u ng=4  $ 13.5 uA a unit: 60% of the tail step over four units
XRNB1A SB1A VSS VSS rppd w=1u l=14u b=3                    $ about 15 kOhm: 0.2 V at 13.5 uA, still fits under FOLD
XMNB1B FOLD1 BOOSTN SB1B VSS sg13_hv_nmos w=28u l=1u ng=4
XRNB1B SB1B VSS VSS rppd w=1u l=14u b=3
XMNB1C FOLD1 BOOSTN SB1C VSS sg13_hv_nmos w=28u l=1u ng=4
XRNB1C SB1C VSS VSS rppd w=1u l=14u b=3
XMNB1D FOLD1 BOOSTN SB1D VSS sg13_hv_nmos w=28u l=1u ng=4
XRNB1D SB1D VSS VSS rppd w=1u l=14u b=3
XMNB2A FOLD2 BOOSTN SB2A VSS sg13_hv_nmos w=28u l=1u ng=4  $ matches the FOLD1 side
XRNB2A SB2A VSS VSS rppd w=1u l=14u b=3
XMNB2B FOLD2 BOOSTN SB2B VSS sg13_hv_nmos w=28u l=1u ng=4
XRNB2B SB2B VSS VSS rppd w=1u l=14u b=3
XMNB2C FOLD2 BOOSTN SB2C VSS sg13_hv_nmos w=28u l=1u ng=4
XRNB2C SB2C VSS VSS rppd w=1u l=14u b=3
XMNB2D FOLD2 BOOSTN SB2D VSS sg13_hv_nmos w=28u l=1u ng=4
XRNB2D SB2D VSS VSS rppd w=1u l=14u b=3

* cascodes
XMC1 OUT VCN FOLD1 VSS sg13_hv_nmos w=10u l=1u ng=2      $ wide: small gate swing at 12 uA boosted
XMC2 MIR VCN FOLD2 VSS sg13_hv_nmos w=10u l=1u ng=2      $ matches MC1

* cascoded mirror load
* As the boost decays, MIRT and MIR climb by about n Ut per e-fold of the branch current, and only
* the diode side supplies their gate charge. The output side then runs short, which the loop corrects
* with a slow offset on IN. Short gates keep that charge, and the SHAPE tail it leaves, small.
XMP2 MIRT MIRT VDD VDD sg13_hv_pmos w=20u l=0.5u ng=4    $ W/L 40: weak inversion up to 12 uA keeps OUT headroom, 10 um2 of gate
XMPC2 MIR MIR MIRT VDD sg13_hv_pmos w=20u l=0.5u ng=4    $ cascode diode sets the output cascode gate
XMP1 OUTT MIRT VDD VDD sg13_hv_pmos w=20u l=0.5u ng=4    $ matches MP2
XMPC1 OUT MIR OUTT VDD sg13_hv_pmos w=20u l=0.5u ng=4    $ matches MPC2

* branch boost
* Most of the 14 uA that each branch gains under boost is fed from these sources, so the mirror
* barely slews and adds little mismatch of its own to the step. Two degenerated units a side, mirrored
* from the BOOSTB diode in the bias scaler, which carries one sink boost unit's current.
XMPB1A OUTT BOOSTB PB1A VDD sg13_hv_pmos w=8u l=1u ng=2   $ 5 uA a unit: 70% of the branch step
XRPB1A VDD PB1A VDD rppd w=1u l=27u b=3                     $ about 27 kOhm: 0.14 V at 5 uA
XMPB1B OUTT BOOSTB PB1B VDD sg13_hv_pmos w=8u l=1u ng=2
XRPB1B VDD PB1B VDD rppd w=1u l=27u b=3
XMPB2A MIRT BOOSTB PB2A VDD sg13_hv_pmos w=8u l=1u ng=2   $ matches the OUTT side
XRPB2A VDD PB2A VDD rppd w=1u l=27u b=3
XMPB2B MIRT BOOSTB PB2B VDD sg13_hv_pmos w=8u l=1u ng=2
XRPB2B VDD PB2B VDD rppd w=1u l=27u b=3

* cascode gate bias
* FOLD is held a fixed step below VREF, where OUT rests, rather than a threshold above VSS. The
* cascodes then keep the same drain margin at every corner and the sinks get the rest. RVCX draws
* its 0.25 uA from VREF, about what the MF replica returns there.
XMVC VCN IREFP VDD VDD sg13_hv_pmos w=2u l=4u ng=1         $ 0.25 uA into the cascode diode
XMVC1 VCN VCN VCNL VSS sg13_hv_nmos w=10u l=1u ng=2      $ copy of MC1 at its rest current: FOLD follows VCNL
XRVCX VREF VCNL VSS rppd w=0.5u l=46u b=39                $ about 0.96 MOhm: VCNL about 0.23 V below VREF
XMNVS VCNL SNK SVS VSS sg13_hv_nmos w=4u l=12u ng=4       $ twice MNSR: 0.5 uA, half from MVC and half through RVCX
XRNVS SVS VSS VSS rppd w=1u l=46u b=52                    $ half of RNSR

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
CWCS CS VSS 8f
CWF1 FOLD1 VSS 8f
CWF2 FOLD2 VSS 8f
CWMFG MFG VSS 5f
.ends csa
