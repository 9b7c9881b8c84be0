* ------------------------------------------------------------------------------------------------------------
* cml_delay.sp   Coarse delay cell, two settled rsil stages
* ------------------------------------------------------------------------------------------------------------
* Junction areas of the kit devices are left at 0 (as/ad): the kit computes them from w and ng.
*
* One coarse delay is split into two CML stages at part current, so that each pole settles well inside the
* half period and a pulse-width error is not multiplied along the line. Total tail 7 units (0.7 mA).

.subckt cml_delay vcc vss vbn inp inn outp outn

* first stage: 0.3 mA, 300 mV into 1 kohm
XR1p  vcc   midp  vss  rsil          w=1u  l=143u       * 1.0 kohm: 300 mV at 0.3 mA
XR1n  vcc   midn  vss  rsil          w=1u  l=143u       * 1.0 kohm: 300 mV at 0.3 mA
XQ1p  midn  inp   e1   vss  npn13G2  Nx=1               * smallest HBT: least input load
XQ1n  midp  inn   e1   vss  npn13G2  Nx=1               * smallest HBT: least input load
XM1   e1    vbn   vss  vss  sg13_lv_nmos  w=3u  l=0.5u  ng=3   * 3 units: 0.3 mA
XC1a  midp  midn  cap_cmim       w=2.6u  l=2.6u         * 10 fF: half Td with the next base
XC1b  midn  midp  cap_cmim       w=2.6u  l=2.6u         * reversed twin: equal plate loading

* second stage: 0.4 mA, 300 mV into 750 ohm
XR2p  vcc   outp  vss  rsil          w=1u  l=107u       * 750 ohm: 300 mV at 0.4 mA
XR2n  vcc   outn  vss  rsil          w=1u  l=107u       * 750 ohm: 300 mV at 0.4 mA
XQ2p  outn  midp  e2   vss  npn13G2  Nx=1               * smallest HBT
XQ2n  outp  midn  e2   vss  npn13G2  Nx=1               * smallest HBT
XM2   e2    vbn   vss  vss  sg13_lv_nmos  w=4u  l=0.5u  ng=4   * 4 units: 0.4 mA drives tap wire and two loads
XC2a  outp  outn  cap_cmim       w=3.2u  l=3.2u         * 15 fF: Td 62 ps at ff with tap load
XC2b  outn  outp  cap_cmim       w=3.2u  l=3.2u         * reversed twin: equal plate loading

.ends cml_delay
