* Bias scaler: edge detector on OUT, boost generator, reference gate of the input pair
.subckt bias_scaler VDD VSS IN OUT VREF INREF HOLD BOOSTP BOOSTN MFG VBP VBN

* coupling
XCC OUT EDGE cap_cmim w=8.1u l=8.1u                      $ unit cell, 100 fF

* auto-zeroed gain stage
* The stage is biased by its own output through a subthreshold MOS of several hundred MOhm,
* so its offset never reaches the threshold stage.
XMA DET1 EDGE VSS VSS sg13_hv_nmos w=1u l=2u ng=1        $ L 2u: gain about 40 with the long load
XMLA DET1 VBP VDD VDD sg13_hv_pmos w=2u l=10u ng=1       $ 0.4x reference: 100 nA, large area for matching
XMRF DET1 VGR EDGE VSS sg13_hv_nmos w=0.3u l=10u ng=1    $ 1/333 of MGR: high-pass near 1 us
XMGS VGR VBP VDD VDD sg13_hv_pmos w=0.3u l=6u ng=1       $ 0.1x reference: 25 nA
XMGR VGR VGR VGA VSS sg13_hv_nmos w=10u l=1u ng=2        $ replica of the feedback resistor
XMGA VGA VGA VSS VSS sg13_hv_nmos w=1u l=2u ng=1         $ copy of MA: VGA tracks EDGE

* pull-up path for EDGE
* Once OUT falls after a large event, EDGE sits below its trip point and DET1 high.
* This PMOS, off at rest, then conducts and returns EDGE within a few hundred ns.
XMRP DET1 VGP EDGE VDD sg13_hv_pmos w=0.3u l=10u ng=1    $ 1/333 of MGP
XMGT TRIP VBP VDD VDD sg13_hv_pmos w=1u l=10u ng=1        $ 0.2x reference: 50 nA
XMGB TRIP TRIP VSS VSS sg13_hv_nmos w=1u l=2u ng=1        $ copy of MA: TRIP tracks EDGE
XMGP VGP VGP TRIP VDD sg13_hv_pmos w=10u l=1u ng=2        $ replica of the pull-up path
XMGN VGP VBN VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1        $ 0.1x reference: 25 nA

* threshold stage
* MB runs at a third of the current density of MA, so DET2 only rises once DET1 has
* fallen by about 40 mV, twice the 3-sigma offset of MA, MB and their loads.
XMB DET2 DET1 VSS VSS sg13_hv_nmos w=3u l=2u ng=1        $ a third of the current density of MA: 40 mV threshold
XMLB DET2 VBP VDD VDD sg13_hv_pmos w=2u l=10u ng=1       $ 0.4x reference: 100 nA

* fire logic
XMN1 FIREB DET2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1    $ skewed: trips near 0.8 V on the slow DET2
XMN2 FIREB HOLD VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1  $ minimum gates
XMP1 NOR1 DET2 VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1     $ weak side of the skewed input
XMP2 FIREB HOLD NOR1 VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
XMN3 FIRE FIREB VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XMP3 FIRE FIREB VDD VDD sg13_hv_pmos w=0.6u l=0.5u ng=1

* boost clamp while firing
XMBD CLAMP CLAMP VDD VDD sg13_hv_pmos w=8u l=0.5u ng=4   $ 1/28.5 of MTB: the clamp current sets the peak tail boost
XMFS CLAMP FIRE FIRED VSS sg13_hv_nmos w=2u l=0.5u ng=1  $ switch
XMFI FIRED VBN VSS VSS sg13_hv_nmos w=32u l=4u ng=16     $ 16x reference: 4 uA slews BOOSTP in about 100 ns
XMSW BOOSTP FIREB CLAMP VDD sg13_hv_pmos w=4u l=0.5u ng=1 $ ties the boost gate to the clamp

* decay
* After the clamp opens, BOOSTP floats on the gate capacitance of the boost devices
* and a small current pulls it up to VDD, so the boost decays over about 1 us.
XMDK BOOSTP VBP VDD VDD sg13_hv_pmos w=0.4u l=4u ng=1    $ 0.2x reference: 50 nA

* sink boost
XMBS BOOSTN BOOSTP VDD VDD sg13_hv_pmos w=24u l=0.5u ng=12 $ 3x MBD: 12 uA peak
XMBN BOOSTN BOOSTN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=4 $ 1/5.75 of each sink boost device

* BOOSTN keep-alive
* A standing 44 nA holds BOOSTN near threshold, so the sink boost starts with the tail
* boost instead of 100 ns later. It adds 0.25 uA to each sink, which the main sinks omit.
XMKA BOOSTN VBP VDD VDD sg13_hv_pmos w=0.35u l=4u ng=1   $ 0.175x reference: 44 nA

* reference gate of the input pair
* The resistor is a MOS stack biased like MF, so it tracks the feedback resistance.
XMRR1 RR1 MFG VREF VSS sg13_hv_nmos w=0.3u l=10u ng=1    $ eight segments: about twice MF
XMRR2 RR2 MFG RR1 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMRR3 RR3 MFG RR2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMRR4 RR4 MFG RR3 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMRR5 RR5 MFG RR4 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMRR6 RR6 MFG RR5 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMRR7 RR7 MFG RR6 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMRR8 INREF MFG RR7 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCCI IN BOOSTP cap_cmim w=4u l=4u                       $ 25 fF: cancels the common-source kick on IN
XCCR INREF BOOSTP cap_cmim w=4u l=4u                     $ same on the reference gate
XCREF1 INREF VSS cap_cmim w=19.5u l=19.5u                $ four 570 fF cells: IN with its 2 pF detector
XCREF2 INREF VSS cap_cmim w=19.5u l=19.5u
XCREF3 INREF VSS cap_cmim w=19.5u l=19.5u
XCREF4 INREF VSS cap_cmim w=19.5u l=19.5u

* wire load estimates
CWEDGE EDGE VSS 2f
CWBP BOOSTP VSS 5f
CWBN BOOSTN VSS 5f
.ends bias_scaler
