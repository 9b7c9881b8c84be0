* ------------------------------------------------------------------------------------------------------------
* cml_buf.sp   CML input buffer with rsil loads
* ------------------------------------------------------------------------------------------------------------
* npn13G2 selft=0: self-heating is off, because with it the whole loop's operating point fails (NaN in the
* thermal node); no HBT here dissipates over 2 mW.
* Junction areas of the kit devices are left at 0 (as/ad): the kit computes them from w and ng.

.subckt cml_buf vcc vss vbn inp inn outp outn

* load
XRp   vcc   outp  vss  rsil          w=2u  l=42u        $ 150 ohm: 300 mV at 2 mA; 2 um for the current
XRn   vcc   outn  vss  rsil          w=2u  l=42u        $ 150 ohm: 300 mV at 2 mA; 2 um for the current

* pair and tail
XQp   outn  inp   tail vss  npn13G2  Nx=2 selft=0               $ Nx=2: 2 mA well inside its 6 mA limit
XQn   outp  inn   tail vss  npn13G2  Nx=2 selft=0               $ Nx=2: 2 mA well inside its 6 mA limit
XMt   tail  vbn   vss  vss  sg13_lv_nmos  w=20u  l=0.5u  ng=20  $ 20 units: 2 mA, fast edges into line and divider

.ends cml_buf
