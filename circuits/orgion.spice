* Orgion channel top
.subckt orgion VDD VSS VDDL IN IBIAS VREF VBASE VTH VSTEP PEAK INJECT RESET HIT HOLD

* bias distribution
xbias VDD VSS IBIAS csa_p csa_n shp_p shp_n pkh_p pkh_n dsc_p dsc_n bias

* front end
* X follows the reference gate of the input pair, so the pole-zero network sees what Cf and
* Mf see when the boost moves the common mode of IN
xcore VDD VSS IN VREF VSTEP inject_hv HOLD out x inref csa_p csa_n csa_core
xshaper VDD VSS x inref VBASE shape shp_p shp_n shaper
xpeak VDD VSS shape reset_hv PEAK pkh_p pkh_n peak_hold
xdisc VDD VSS shape VTH hit_hv dsc_p dsc_n discriminator

* logic interface
xinject VDD VDDL VSS INJECT inject_hv level_up
xreset VDD VDDL VSS RESET reset_hv level_up
xhit VDD VDDL VSS hit_hv HIT level_down

* wire load estimates between blocks
cw_x x VSS 15f
cw_shape shape VSS 20f
cw_bias1 csa_p VSS 10f
cw_bias2 csa_n VSS 10f
cw_bias3 shp_p VSS 10f
cw_bias4 shp_n VSS 10f
cw_bias5 pkh_p VSS 10f
cw_bias6 pkh_n VSS 10f
cw_bias7 dsc_p VSS 10f
cw_bias8 dsc_n VSS 10f
cw_inject inject_hv VSS 5f
cw_reset reset_hv VSS 5f
cw_hit hit_hv VSS 5f
.ends orgion
