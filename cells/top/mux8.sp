* ------------------------------------------------------------------------------------------------------------
* mux8.sp   8:1 CML mux tree of seven cml_mux2
* ------------------------------------------------------------------------------------------------------------
* s0 selects at the first level, s2 at the output stage. The output stage is meant to drive the
* interpolator, whose input ramp capacitors make it the low-swing stage.

.subckt mux8 vcc vdd vss vbn i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n s0 s1 s2
+ yp yn

* first level
X10    vcc  vdd  vss  vbn  i0p  i0n  i1p  i1n  s0  a0p  a0n  cml_mux2
X11    vcc  vdd  vss  vbn  i2p  i2n  i3p  i3n  s0  a1p  a1n  cml_mux2
X12    vcc  vdd  vss  vbn  i4p  i4n  i5p  i5n  s0  a2p  a2n  cml_mux2
X13    vcc  vdd  vss  vbn  i6p  i6n  i7p  i7n  s0  a3p  a3n  cml_mux2

* second level
X20    vcc  vdd  vss  vbn  a0p  a0n  a1p  a1n  s1  b0p  b0n  cml_mux2
X21    vcc  vdd  vss  vbn  a2p  a2n  a3p  a3n  s1  b1p  b1n  cml_mux2

* output stage
X30    vcc  vdd  vss  vbn  b0p  b0n  b1p  b1n  s2  yp   yn   cml_mux2

* wires between levels
Cwa0p  a0p  vss  10f    $ wire estimate
Cwa0n  a0n  vss  10f    $ wire estimate
Cwa1p  a1p  vss  10f    $ wire estimate
Cwa1n  a1n  vss  10f    $ wire estimate
Cwa2p  a2p  vss  10f    $ wire estimate
Cwa2n  a2n  vss  10f    $ wire estimate
Cwa3p  a3p  vss  10f    $ wire estimate
Cwa3n  a3n  vss  10f    $ wire estimate
Cwb0p  b0p  vss  10f    $ wire estimate
Cwb0n  b0n  vss  10f    $ wire estimate
Cwb1p  b1p  vss  10f    $ wire estimate
Cwb1n  b1n  vss  10f    $ wire estimate

.ends mux8
