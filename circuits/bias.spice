* Orgion bias: IBIAS mirrored out to every analog block

.subckt bias VDD VSS IBIAS CSA_P CSA_N SHP_P SHP_N PKH_P PKH_N DSC_P DSC_N

* NMOS reference stack
* Every mirror finger is 1u/10u at 50 nA. The two diodes are stacked so that the
* IBIAS pin rests near two Vgs and biases the NMOS cascode gates without a branch of its own.
XMref  nb  nb  VSS VSS sg13_hv_nmos w=10u l=10u ng=10   $ 10 units: 0.5 uA, L 10u for mirror accuracy
XMrefc IBIAS IBIAS nb VSS sg13_hv_nmos w=10u l=2u ng=10 $ cascode diode, same finger count as Mref

* Sinks for the PMOS-terminated inputs (IREFP)
XMcsap  ncsap nb VSS VSS sg13_hv_nmos w=5u l=10u ng=5   $ 5 units: 0.25 uA
XMcsapc CSA_P IBIAS ncsap VSS sg13_hv_nmos w=5u l=2u ng=5 $ cascode: holds current over 3.0 to 3.6 V
XMshpp  nshpp nb VSS VSS sg13_hv_nmos w=2u l=10u ng=2   $ 2 units: 0.1 uA
XMshppc SHP_P IBIAS nshpp VSS sg13_hv_nmos w=2u l=2u ng=2 $ cascode
XMpkhp  npkhp nb VSS VSS sg13_hv_nmos w=2u l=10u ng=2   $ 2 units: 0.1 uA
XMpkhpc PKH_P IBIAS npkhp VSS sg13_hv_nmos w=2u l=2u ng=2 $ cascode
XMdscp  ndscp nb VSS VSS sg13_hv_nmos w=2u l=10u ng=2   $ 2 units: 0.1 uA
XMdscpc DSC_P IBIAS ndscp VSS sg13_hv_nmos w=2u l=2u ng=2 $ cascode

* PMOS reference stack
XMpsink  npsink nb VSS VSS sg13_hv_nmos w=5u l=10u ng=5    $ 5 units: 0.25 uA into the PMOS diodes
XMpsinkc pc IBIAS npsink VSS sg13_hv_nmos w=5u l=2u ng=5   $ cascode
XMpref   pb pb VDD VDD sg13_hv_pmos w=5u l=10u ng=5        $ 5 units of 50 nA, L 10u for mirror accuracy
XMprefc  pc pc pb VDD sg13_hv_pmos w=5u l=2u ng=5          $ cascode diode sets gate PC

* Sources for the NMOS-terminated inputs (IREFN)
XMcsan  ncsan pb VDD VDD sg13_hv_pmos w=5u l=10u ng=5   $ 5 units: 0.25 uA
XMcsanc CSA_N pc ncsan VDD sg13_hv_pmos w=5u l=2u ng=5  $ cascode: holds current over 3.0 to 3.6 V
XMshpn  nshpn pb VDD VDD sg13_hv_pmos w=2u l=10u ng=2   $ 2 units: 0.1 uA
XMshpnc SHP_N pc nshpn VDD sg13_hv_pmos w=2u l=2u ng=2  $ cascode
XMpkhn  npkhn pb VDD VDD sg13_hv_pmos w=2u l=10u ng=2   $ 2 units: 0.1 uA
XMpkhnc PKH_N pc npkhn VDD sg13_hv_pmos w=2u l=2u ng=2  $ cascode
XMdscn  ndscn pb VDD VDD sg13_hv_pmos w=2u l=10u ng=2   $ 2 units: 0.1 uA
XMdscnc DSC_N pc ndscn VDD sg13_hv_pmos w=2u l=2u ng=2  $ cascode

* Wire load estimates
Cwnb  nb    VSS 5f
Cwpb  pb    VSS 5f
Cwcsp CSA_P VSS 10f
Cwcsn CSA_N VSS 10f
Cwshp SHP_P VSS 10f
Cwshn SHP_N VSS 10f
Cwpkp PKH_P VSS 10f
Cwpkn PKH_N VSS 10f
Cwdsp DSC_P VSS 10f
Cwdsn DSC_N VSS 10f
.ends bias
