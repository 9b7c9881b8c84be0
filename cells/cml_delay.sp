* ------------------------------------------------------------------------------------------------------------
* cml_delay.sp   Coarse delay cell, three rsil stages, DC-blocked
* ------------------------------------------------------------------------------------------------------------
* npn13G2 selft=0: self-heating is off, because with it the whole loop's operating point fails (NaN in the
* thermal node); no HBT here dissipates over 2 mW.
* Junction areas of the kit devices are left at 0 (as/ad): the kit computes them from w and ng.
*
* The delay is split into three stages at part current so that each pole settles within the half period.
* The output stage is AC-coupled with a time constant near the half period: the offsets of the earlier
* stages and of the previous cell, and any duty error, are a DC term and do not pass, and the droop of the
* coupling shortens a long pulse. A DC-coupled line multiplied pulse-width errors cell by cell at ss.

.subckt cml_delay vcc vss vbn inp inn outp outn

* first stage
XR1p   vcc   m1p   vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XR1n   vcc   m1n   vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XQ1p   m1n   inp   e1   vss  npn13G2       Nx=1 selft=0                $ smallest HBT: least tap load
XQ1n   m1p   inn   e1   vss  npn13G2       Nx=1 selft=0                $ smallest HBT: least tap load
XM1    e1    vbn   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=2  $ 2 units: 0.2 mA
XC1a   m1p   m1n   cap_cmim                w=1.4u  l=1.4u      $ 2.9 fF: sets Td, 55 ps at ff
XC1b   m1n   m1p   cap_cmim                w=1.4u  l=1.4u      $ reversed twin: equal plate loading

* second stage
XR2p   vcc   m2p   vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XR2n   vcc   m2n   vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XQ2p   m2n   m1p   e2   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XQ2n   m2p   m1n   e2   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XM2    e2    vbn   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=2  $ 2 units: 0.2 mA
XC2a   m2p   m2n   cap_cmim                w=1.4u  l=1.4u      $ 2.9 fF: sets Td, 55 ps at ff
XC2b   m2n   m2p   cap_cmim                w=1.4u  l=1.4u      $ reversed twin: equal plate loading

* coupling to the output stage
XCcp   m2p   b3p   cap_cmim                w=7u    l=7u        $ 74 fF: with 2.5 kohm, 0.2 ns at the base
XCcn   m2n   b3n   cap_cmim                w=7u    l=7u        $ 74 fF: with 2.5 kohm, 0.2 ns at the base
XRbp   b3p   cm3   vss  rsil               w=0.5u  l=178u      $ 2.5 kohm: 1.7 times the stage load
XRbn   b3n   cm3   vss  rsil               w=0.5u  l=178u      $ 2.5 kohm: 1.7 times the stage load
XRcm   vcc   cm3   vss  rsil               w=1u    l=214u      $ 1.5 kohm: base bias at vcc - 150 mV
XMcm   cm3   vbn   vss  vss  sg13_lv_nmos  w=1u  l=0.5u  ng=1  $ 1 unit: 150 mV in 1.5 kohm, tracks the loads

* output stage
XR3p   vcc   outp  vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XR3n   vcc   outn  vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XQ3p   outn  b3p   e3   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XQ3n   outp  b3n   e3   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XM3    e3    vbn   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=2  $ 2 units: drives the next cell and its tap buffer

.ends cml_delay
