* Orgion discriminator: PMOS pair with cross-coupled load for hysteresis, VDD-domain output

.subckt discriminator VDD VSS SHAPE VTH HIT IREFP IREFN

* bias references
xmprf IREFP IREFP VDD VDD sg13_hv_pmos w=1u l=4u ng=1     $ L 4u: mirror accuracy for the tail
xmnrf IREFN IREFN VSS VSS sg13_hv_nmos w=1u l=4u ng=1     $ terminates the reference, which is not used here

* input pair: VTH sits near the baseline, SHAPE may run up to VDD - 0.5 V
xmtl TAIL IREFP VDD VDD sg13_hv_pmos w=1u l=4u ng=1       $ 0.1 uA tail
xmin1 DA SHAPE TAIL VDD sg13_hv_pmos w=4u l=2u ng=1       $ 8 um2: offset against the threshold, yet little load on SHAPE
xmin2 DB VTH TAIL VDD sg13_hv_pmos w=4u l=2u ng=1         $ matched

* diode loads with a weaker cross-coupled pair: a few mV of hysteresis
xmda DA DA VSS VSS sg13_hv_nmos w=2u l=2u ng=1            $ diode load
xmdb DB DB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xmxa DA DB VSS VSS sg13_hv_nmos w=0.6u l=2u ng=1          $ 0.3 of the diode sets the hysteresis
xmxb DB DA VSS VSS sg13_hv_nmos w=0.6u l=2u ng=1

* second stage: both sides mirrored onto OG, so the trip point stays at the pair balance
xmgn OG DA VSS VSS sg13_hv_nmos w=2u l=2u ng=1            $ mirrors the DA diode, pulls OG down
xmgb GU DB VSS VSS sg13_hv_nmos w=2u l=2u ng=1            $ mirrors the DB diode
xmgu GU GU VDD VDD sg13_hv_pmos w=1u l=1u ng=1            $ diode
xmgp OG GU VDD VDD sg13_hv_pmos w=1u l=1u ng=1            $ pulls OG up as SHAPE passes VTH

* output inverters
xmi1n OI OG VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1         $ slow OG edge: long channels limit the crossing current
xmi1p OI OG VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
xmi2n HIT OI VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1        $ drives the level shifter
xmi2p HIT OI VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* wire load estimate
cwhit HIT VSS 5f

.ends discriminator
