* Orgion shaper: regulated current buffer into C1 || R1, then a one-sided V-to-I into C2 || R2

.subckt shaper VDD VSS X XREF VBASE SHAPE IREFP IREFN

* bias references
xmprf IREFP IREFP VDD VDD sg13_hv_pmos w=1u l=20u ng=1    $ L 20u: strong inversion, so the 0.4 uA X bias adds little noise
xmnrf IREFN IREFN VSS VSS sg13_hv_nmos w=1u l=48u ng=1    $ L 48u: matches the SHAPE sink

* reference filters
* The X bias and the SHAPE sink mirror the references several times over, so the noise of the
* reference diodes and of the bias block would reach the signal multiplied. Both gates are fed
* through long MOS resistors into cap_cmim, well below the shaping band.
xmfpa IREFP VSS PFA VDD sg13_hv_pmos w=0.5u l=100u ng=1   $ about 4.5 MOhm each
xmfpb PFA VSS PBX VDD sg13_hv_pmos w=0.5u l=100u ng=1
xcpbx VDD PBX cap_cmim w=36u l=36u                        $ about 2 pF
xmfna IREFN VDD NFA VSS sg13_hv_nmos w=0.5u l=100u ng=1   $ about 1 MOhm each
xmfnb NFA VDD NFB VSS sg13_hv_nmos w=0.5u l=100u ng=1
xmfnc NFB VDD NSK VSS sg13_hv_nmos w=0.5u l=100u ng=1
xcnsk NSK VSS cap_cmim w=36u l=36u                        $ about 2 pF, plus the sink gate

* current buffer holding X at XREF
xmpbx X PBX VDD VDD sg13_hv_pmos w=4u l=20u ng=4        $ 4 units: 0.4 uA sets the buffer gm at rest
xmbuf V1 GBUF X X sg13_hv_pmos w=20u l=0.5u ng=2          $ wide: weak inversion up to about 10 uA, so X rises little on a pulse
* The buffer sits in its own n-well tied to X, because with the bulk at VDD its threshold would push GBUF below VSS.

* buffer regulator
* The loop only has to hold X at XREF against leakage and offsets, so it crosses over near 20 kHz.
* A faster loop rings against the X pole inside the shaping window and pumps charge into V1, more
* for small events than for large ones, because the buffer compresses the large ones.
xmrta RTAIL IREFP RTS1 VDD sg13_hv_pmos w=1u l=20u ng=1   $ five unit lengths in series: about 20 nA tail
xmrtb RTS1 IREFP RTS2 VDD sg13_hv_pmos w=1u l=20u ng=1
xmrtc RTS2 IREFP RTS3 VDD sg13_hv_pmos w=1u l=20u ng=1
xmrtd RTS3 IREFP RTS4 VDD sg13_hv_pmos w=1u l=20u ng=1
xmrte RTS4 IREFP VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmrx GBUF X RTAIL VDD sg13_hv_pmos w=8u l=4u ng=2         $ 32 um2: offset, X sets the Mpz current, and low 1/f
xmrr RDR XREF RTAIL VDD sg13_hv_pmos w=8u l=4u ng=2       $ matched to the X side
xmrld RDR RDR VSS VSS sg13_hv_nmos w=2u l=8u ng=1         $ mirror load diode, 16 um2 for 1/f
xmrmr GBUF RDR VSS VSS sg13_hv_nmos w=2u l=8u ng=1        $ mirror load output, drives GBUF
xcg GBUF VSS cap_cmim w=36u l=36u                         $ about 2 pF dominant pole: the regulator noise reaching X falls with its bandwidth

* CR stage
* The rppd resistors of this block add up to some 6500 squares at 0.5 um, roughly 0.005 mm2 once
* drawn with spacing. The cap_cmim total is about 4300 um2, most of it in the two reference filters
* and the regulator pole.
xc1 V1 VSS cap_cmim w=19.9u l=19.9u                       $ 0.6 pF: with the follower gate, tau 130 ns with R1
xr1 V1 VSS VSS rppd w=0.5u l=38.5u b=9                    $ 200 kOhm unit: V1 rests at 0.4 uA x R1 = 80 mV

* follower forcing V1 across Rdeg
xmftl FTAIL IREFP VDD VDD sg13_hv_pmos w=8u l=20u ng=8    $ 8 units: 0.8 uA tail, the pair's white noise sets much of the back-end ENC
xmfv FDV V1 FTAIL VDD sg13_hv_pmos w=8u l=1u ng=2         $ bulk at VDD on purpose: body effect gives FGATE headroom
xmfs FGATE FS FTAIL VDD sg13_hv_pmos w=8u l=1u ng=2       $ matched to the V1 side
xmfld FDV FDV VSS VSS sg13_hv_nmos w=1u l=12u ng=1        $ mirror load diode, L 12u: low gm against the pair
xmfmr FGATE FDV VSS VSS sg13_hv_nmos w=1u l=12u ng=1      $ mirror load output
xmfn FDRN FGATE FS VSS sg13_hv_nmos w=4u l=0.5u ng=1      $ small gate: FGATE must slew in about 20 ns, 5 uA at full scale
xcfg FGATE VSS cap_cmim w=3.5u l=3.5u                      $ 19 fF: follower loop phase margin, still slews 0.45 V in 15 ns
xrdga FS VSS VSS rppd w=0.5u l=38.5u b=9                  $ Rdeg = two R1 units in parallel, 100 kOhm: its noise falls against the signal current
xrdgb FS VSS VSS rppd w=0.5u l=38.5u b=9

* output mirror, 1:1, into C2 || R2
* A PMOS source off the filtered X bias gate carries 0.6 of the 0.8 uA rest current past the diode,
* so the mirror and the SHAPE sink idle at a quarter of it and add a quarter of the noise power.
xmfsrc FDRN PBX VDD VDD sg13_hv_pmos w=6u l=20u ng=6     $ 6 units of the X bias, tracks V1's rest current
xmfd FDRN FDRN VDD VDD sg13_hv_pmos w=8u l=2u ng=8        $ diode, 0.2 uA at rest, 5 uA at full scale; L 2u keeps the FDRN pole fast
xmfo SHAPE FDRN VDD VDD sg13_hv_pmos w=8u l=2u ng=8       $ 8 units: 5.7 uA peak; 1:1 makes up the charge that X keeps while it rises
xmsk SHAPE NSK VSS VSS sg13_hv_nmos w=2u l=48u ng=2       $ 2 units: cancels the 0.2 uA rest current of the output mirror, L 48u for low gm
xr2 SHAPE VBASE VSS rppd w=0.5u l=43.5u b=42              $ about 1.05 MOhm: sets the gain with Rdeg and the mirror, centred for the faster boosted CSA
xc2 SHAPE VBASE cap_cmim w=6.3u l=6.3u                    $ 61 fF: with the SHAPE parasitics and loads, tau 130 ns with R2

* wire load estimates
cwx X VSS 5f
cwv1 V1 VSS 3f
cwsh SHAPE VSS 10f

.ends shaper
