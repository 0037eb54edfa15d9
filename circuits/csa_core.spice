* Charge amplifier core: CSA, bias scaler, pole-zero network and test injector
.subckt csa_core VDD VSS IN VREF VSTEP INJ HOLD OUT X INREF IREFP IREFN
XAMP VDD VSS IN INREF OUT VREF MFG BOOSTP BOOSTN BOOSTB IREFP IREFN csa
XSCALER VDD VSS IN OUT VREF INREF HOLD INJ RAMP BOOSTP BOOSTN BOOSTB MFG IREFP IREFN bias_scaler
XPZ VSS OUT X MFG pole_zero
XINJ VDD VSS IN VSTEP INJ IREFP RAMP test_injector

* wire load estimates
CWIN IN VSS 10f
CWOUT OUT VSS 10f
CWX X VSS 5f
CWREF INREF VSS 5f
CWMFG MFG VSS 10f
.ends csa_core
