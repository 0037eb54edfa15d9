* Bias scaler: edge detector on OUT, boost generator, reference gate of the input pair
.subckt bias_scaler VDD VSS IN OUT VREF INREF HOLD INJ RAMP BOOSTP BOOSTN BOOSTB MFG VBP VBN

* coupling
XCC OUT EDGE cap_cmim w=8.1u l=8.1u                      $ unit cell, 100 fF

* auto-zeroed gain stage
* The stage is biased by its own output through a subthreshold MOS of several hundred MOhm,
* so its offset never reaches the threshold stage.
XMA DET1 EDGE VSS VSS sg13_hv_nmos w=2u l=1u ng=1        $ 400 nA: gm for a fast first stage, small gate on EDGE
XMLA DET1 VBP VDD VDD sg13_hv_pmos w=3.2u l=4u ng=1      $ 1.6x reference: 400 nA
XMRF DET1 VGR EDGE VSS sg13_hv_nmos w=0.3u l=10u ng=1    $ 1/333 of MGR: high-pass near 1 us
XMGS VGR VBP VDD VDD sg13_hv_pmos w=0.3u l=6u ng=1       $ 0.1x reference: 25 nA
XMGR VGR VGR VGA VSS sg13_hv_nmos w=10u l=1u ng=2        $ replica of the feedback resistor
XMGA VGA VGA VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1       $ MA at its current density: VGA tracks EDGE

* pull-up path for EDGE
* Once OUT falls after a large event, EDGE sits below its trip point and DET1 high.
* This PMOS, off at rest, then conducts and returns EDGE within a few hundred ns.
XMRP DET1 VGP EDGE VDD sg13_hv_pmos w=0.3u l=10u ng=1    $ 1/333 of MGP
XMGT TRIP VBP VDD VDD sg13_hv_pmos w=1u l=10u ng=1        $ 0.2x reference: 50 nA
XMGB TRIP TRIP VSS VSS sg13_hv_nmos w=1u l=1u ng=1        $ MA at its current density: TRIP tracks EDGE
XMGP VGP VGP TRIP VDD sg13_hv_pmos w=10u l=1u ng=2        $ replica of the pull-up path
XMGN VGP VBN VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1        $ 0.1x reference: 25 nA

* threshold stage
* MB runs at a third of the current density of MA, so DET2 only rises once DET1 has
* fallen by about 40 mV, twice the 3-sigma offset of MA, MB and their loads.
XMB DET2 DET1 VSS VSS sg13_hv_nmos w=6u l=1u ng=1        $ a third of the current density of MA: 40 mV threshold
XMLB DET2 VBP VDD VDD sg13_hv_pmos w=3.2u l=4u ng=1      $ 1.6x reference: 400 nA charges DET2 in a few ns

* fast path on IN
* At rest the CSA needs tens of ns before OUT moves, while IN dips by Q/Ct at once. This
* copy of the gain and threshold stages, coupled from IN with the opposite sign, starts
* the boost within a few ns for events of a few fC and more.
XCI IN EDGEI cap_cmim w=5.8u l=5.8u                      $ 50 fF: small beside the 2.5 pF on IN
XMAI DET1I EDGEI VSS VSS sg13_hv_nmos w=2u l=1u ng=1     $ copy of MA
XMLAI DET1I VBP VDD VDD sg13_hv_pmos w=3.2u l=4u ng=1    $ 1.6x reference: 400 nA
XMRFI DET1I VGR EDGEI VSS sg13_hv_nmos w=1.2u l=1u ng=1  $ 40x the W/L of MRF: high-pass of some tens of ns, so the drift of IN as a boost decays stays under the threshold
XMRPI DET1I VGP EDGEI VDD sg13_hv_pmos w=0.3u l=1u ng=1  $ a tenth of MRP
XMBI DET2I DET1I VSS VSS sg13_hv_nmos w=0.6u l=2.4u ng=1   $ at rest a quarter of its load: DET1I must rise by about 50 mV, 3 sigma offset near 20 mV
XMLBI DET2I VBP VDD VDD sg13_hv_pmos w=1.6u l=4u ng=1    $ 0.8x reference: 200 nA
XMNI FASTI DET2I VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 $ NOR with LOCK: the IN path only starts a boost
XMNF FASTI LOCK VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XMPI FASTP DET2I VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMPF FASTI LOCK FASTP VDD sg13_hv_pmos w=1u l=0.5u ng=1

* IN path lockout
* The IN path stays off until the timer has refilled to about 2.7 V, some 3 us after the
* last edge, by when the boost has decayed. The decay moves IN by a few mV, and the IN
* path would take that for an event. The OUT path still retriggers during the decay.
XMLP LOCK TIMER VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1     $ strong pull-up: LOCK falls only near the top of the refill
XMLN LOCK TIMER VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1     $ weak
XMTI TIMER FASTI VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1   $ half of MFT2, so FT trips before LOCK ends the pulse

* lockout timer
* Every rise of DET2 or of the IN path empties the timer node, which then refills at a fixed
* rate. It only locks the IN path out, so nothing can cut the boost short.
XMN1 TIMER DET2 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1    $ empties the timer within a few ns
XMN2 TIMER HOLD VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1  $ minimum gate
XMP1 TIMER VBP VDD VDD sg13_hv_pmos w=0.4u l=4u ng=1     $ 0.2x reference: 50 nA refill sets the lockout
XCT TIMER VSS cap_cmim w=5u l=5u                         $ 40 fF timer capacitor

* quiet during the injector return
* The plate's return pulls OUT down by tens of mV, and OUT comes back up when the return
* ramp ends, which looks like an event. DET2 is therefore held low from the fall of INJ
* until the injector's ramp has passed about VDD - 0.6 V, some 20 us later.
XMQP1 QUIETP RAMP VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ strong: holds QUIET high until RAMP nears VDD
XMQP2 QUIET INJ QUIETP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMQN1 QUIET VBN VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1     $ 0.1x reference: 25 nA, nothing at rest
XMQN2 QUIET INJ VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1   $ ends the quiet time at the next injection
XMQD DET2 QUIET VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1     $ outruns the 400 nA of MLB

* fire
* A short one-shot: every rise of DET2 or of the IN path empties FT, which refills in about
* 0.15 us, and FIRE holds CD at VDD meanwhile, so even a few-ns trigger gives a full boost.
XMFT1 FT DET2 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1      $ empties FT within a few ns
XMFT2 FT FASTI VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1     $ wide: the IN path pulse ends as soon as LOCK rises
XMFT3 FT HOLD VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1    $ HOLD keeps the one-shot fired
XMFTP FT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1         $ 1x reference: 0.25 uA refill
XCFT FT VSS cap_cmim w=3.6u l=3.6u                       $ 20 fF: about 0.15 us of fire
XMFN FIRE FT VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1       $ long: FIRE trips as soon as FT leaves VDD by about 1 V, and the slow refill draws a few uA at most
XMFP FIRE FT VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMFBN FIREB FIRE VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1   $ small: drives only the charge switch gate, little crossover current
XMFBP FIREB FIRE VDD VDD sg13_hv_pmos w=0.6u l=1u ng=1
XMCH DECAY FIREB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2    $ charges CD to VDD within a few ns

* decay
* The boost follows DECAY, which falls with the time constant of CD and RD once the one-shot
* ends. MVI's gate-source voltage shrinks with its current, so SVI, and with it the boost,
* falls with about the same time constant.
XCD DECAY VSS cap_cmim w=25.6u l=25.6u                    $ 1 pF
XRD DECAY VSS VSS rppd w=0.5u l=46u b=45                  $ about 1.1 MOhm: 1.1 us with CD
XMVI BOOSTP DECAY SVI VSS sg13_hv_nmos w=8u l=1u ng=2     $ V-to-I: about 20 uA into MBD with DECAY at VDD
XRVI SVI VSS VSS rppd w=1u l=30u b=15                     $ about 120 kOhm: sets the peak boost
XMBD BOOSTP BOOSTP VDD VDD sg13_hv_pmos w=40u l=0.5u ng=20 $ 1/5.7 of MTB


* sink boost
XMBS BOOSTN BOOSTP VDD VDD sg13_hv_pmos w=36u l=0.5u ng=12 $ 0.9x MBD: 15 uA peak, one sink boost unit
XMBN BOOSTN BOOSTN SBN VSS sg13_hv_nmos w=28u l=1u ng=4   $ copy of a sink boost unit
XRBN SBN VSS VSS rppd w=1u l=14u b=3                       $ copy of a sink boost unit

* branch boost gate
XMNBB BOOSTB BOOSTN SBB VSS sg13_hv_nmos w=28u l=1u ng=4  $ one sink boost unit: 15 uA into the diode
XRNBB SBB VSS VSS rppd w=1u l=14u b=3
XMPBA BOOSTB BOOSTB PBA VDD sg13_hv_pmos w=8u l=1u ng=2   $ three branch boost units: each side gets 10 uA, the mirror the rest
XRPBA VDD PBA VDD rppd w=1u l=27u b=3
XMPBB BOOSTB BOOSTB PBB VDD sg13_hv_pmos w=8u l=1u ng=2
XRPBB VDD PBB VDD rppd w=1u l=27u b=3
XMPBC BOOSTB BOOSTB PBC VDD sg13_hv_pmos w=8u l=1u ng=2
XRPBC VDD PBC VDD rppd w=1u l=27u b=3

* BOOSTN keep-alive
* A standing 44 nA holds BOOSTN near threshold, so the sink boost starts with the tail
* boost instead of 100 ns later. It adds about 0.2 uA to each sink, which the main sinks omit.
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
XCREF1 INREF VSS cap_cmim w=17.8u l=17.8u                $ four 475 fF cells: trimmed so the boost kick on IN is common mode
XCREF2 INREF VSS cap_cmim w=17.8u l=17.8u
XCREF3 INREF VSS cap_cmim w=17.8u l=17.8u
XCREF4 INREF VSS cap_cmim w=17.8u l=17.8u

* wire load estimates
CWEDGE EDGE VSS 2f
CWBP BOOSTP VSS 5f
CWBN BOOSTN VSS 5f
CWBB BOOSTB VSS 5f
.ends bias_scaler
