* ------------------------------------------------------------------------------------------------------------
* cml_delay.sp   Coarse delay cell, four rsil stages, DC-blocked
* ------------------------------------------------------------------------------------------------------------
* npn13G2 selft=0: self-heating is off, because with it the whole loop's operating point fails (NaN in the
* thermal node); no HBT here dissipates over 2 mW.
* Junction areas of the kit devices are left at 0 (as/ad): the kit computes them from w and ng.
*
* The delay is split into four stages at part current, with no capacitor across the loads, so that each pole
* (the stage's own rsil and the next pair) settles within the half period at ss. Three stages with 2.9 fF
* across the first two loads had the same delay at ff, but did not settle at ss, 2.0 GHz: one input edge
* displaced by 5 ps came out of fifteen cells at 20 ps and rang for about ten periods, and every select change
* rang in the same way. The output stage is AC-coupled with a time constant near the half period: the offsets
* of the earlier stages and of the previous cell, and any duty error, are a DC term and do not pass, and the
* droop of the coupling shortens a long pulse. A DC-coupled line multiplied pulse-width errors cell by cell at
* ss.
*
* Td is trimmed by the width of the second stage's loads at constant resistance. Only the rsil's own
* capacitance grows, and it does not follow the sheet resistance's corners, so Td rises less at ss than at ff.
* Widening the output load instead gave the same Td and twice the added ring at ss.

.subckt cml_delay vcc vss vbn inp inn outp outn

* first stage
XR1p   vcc   m1p   vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XR1n   vcc   m1n   vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XQ1p   m1n   inp   e1   vss  npn13G2       Nx=1 selft=0                $ smallest HBT: least tap load
XQ1n   m1p   inn   e1   vss  npn13G2       Nx=1 selft=0                $ smallest HBT: least tap load
XM1    e1    vbn   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=2  $ 2 units: 0.2 mA

* second stage
XR2p   vcc   m2p   vss  rsil               w=1.08u l=231u      $ 1.5 kohm, 1.08 um wide: trims Td for the range at ff
XR2n   vcc   m2n   vss  rsil               w=1.08u l=231u      $ 1.5 kohm, 1.08 um wide
XQ2p   m2n   m1p   e2   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XQ2n   m2p   m1n   e2   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XM2    e2    vbn   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=2  $ 2 units: 0.2 mA

* third stage
XR3p   vcc   m3p   vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XR3n   vcc   m3n   vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XQ3p   m3n   m2p   e3   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XQ3n   m3p   m2n   e3   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XM3    e3    vbn   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=2  $ 2 units: 0.2 mA

* coupling to the output stage
XCcp   m3p   b4p   cap_cmim                w=7u    l=7u        $ 74 fF: with 2.5 kohm, 0.2 ns at the base
XCcn   m3n   b4n   cap_cmim                w=7u    l=7u        $ 74 fF: with 2.5 kohm, 0.2 ns at the base
XRbp   b4p   cm4   vss  rsil               w=0.5u  l=178u      $ 2.5 kohm: 1.7 times the stage load
XRbn   b4n   cm4   vss  rsil               w=0.5u  l=178u      $ 2.5 kohm: 1.7 times the stage load
XRcm   vcc   cm4   vss  rsil               w=1u    l=214u      $ 1.5 kohm: base bias at vcc - 150 mV
XMcm   cm4   vbn   vss  vss  sg13_lv_nmos  w=1u  l=0.5u  ng=1  $ 1 unit: 150 mV in 1.5 kohm, tracks the loads

* output stage
XR4p   vcc   outp  vss  rsil               w=0.6u  l=129u      $ 1.5 kohm, narrow: less capacitance on the line, trims Td
XR4n   vcc   outn  vss  rsil               w=0.6u  l=129u      $ 1.5 kohm, narrow
XQ4p   outn  b4p   e4   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XQ4n   outp  b4n   e4   vss  npn13G2       Nx=1 selft=0                $ smallest HBT
XM4    e4    vbn   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=2  $ 2 units: drives the next cell and its tap buffer

.ends cml_delay
