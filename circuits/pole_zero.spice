* Pole-zero network from OUT into the shaper input
.subckt pole_zero VSS OUT X MFG

* Cpz = 2 Cf
XCPZ1 OUT X cap_cmim w=8.1u l=8.1u                       $ unit cell, same as Cf
XCPZ2 OUT X cap_cmim w=8.1u l=8.1u
XCPZ3 OUT X cap_cmim w=8.1u l=8.1u
XCPZ4 OUT X cap_cmim w=8.1u l=8.1u

* first copy of the MF stack
XMA1 MA1 MFG X VSS sg13_hv_nmos w=0.3u l=10u ng=1        $ same segments as MF
XMA2 MA2 MFG MA1 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMA3 MA3 MFG MA2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMA4 OUT MFG MA3 VSS sg13_hv_nmos w=0.3u l=10u ng=1

* second copy of the MF stack
XMB1 MB1 MFG X VSS sg13_hv_nmos w=0.3u l=10u ng=1        $ same segments as MF
XMB2 MB2 MFG MB1 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMB3 MB3 MFG MB2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMB4 OUT MFG MB3 VSS sg13_hv_nmos w=0.3u l=10u ng=1
.ends pole_zero
