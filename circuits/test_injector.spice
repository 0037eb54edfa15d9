* Test capacitor with a fast injecting edge and a slow return to VSTEP
.subckt test_injector VDD VSS IN VSTEP INJ VBP RAMP

XCTEST IN PLATE cap_cmim w=8.1u l=8.1u                   $ unit cell, 100 fF, matched to CF

* fast pull-down
XMSW PLATE INJ VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1     $ strong: settles in a few ns

* charge compensation
* The falling INJ edge pulls about 1 fC out of the plate through MSW, which the CSA takes
* as an event and which fires the scaler. A half-size dummy on the inverted INJ returns it.
XMDUM PLATE INJB PLATE VSS sg13_hv_nmos w=1u l=0.5u ng=1 $ half of MSW
XMIN INJB INJ VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1    $ minimum inverter
XMIP INJB INJ VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* slow return
* The return device follows a gate ramp of about 0.12 V/us, so the plate comes back
* as a slow ramp and OUT sees a small negative current instead of a step.
XMRET PLATE RAMP VSTEP VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ source follower on the ramp
XMRD RAMP INJ VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1      $ resets the ramp on INJ
XMRS RAMP INJ RAMPS VDD sg13_hv_pmos w=0.5u l=0.5u ng=1  $ gates the ramp current
XMRC RAMPS VBP VDD VDD sg13_hv_pmos w=0.3u l=12u ng=1    $ 0.05x reference: 12.5 nA
XCRAMP RAMP VSS cap_cmim w=8.1u l=8.1u                   $ 100 fF ramp capacitor
.ends test_injector
