* ------------------------------------------------------------------------------------------------------------
* mux8.sp   8:1 CML mux tree of seven cml_mux2
* ------------------------------------------------------------------------------------------------------------
* s0 selects at the first level, s2 at the output stage. The output stage is meant to drive the
* interpolator, whose input ramp capacitors make it the low-swing stage.
* A first-level cell shallower than the selected one holds its second input, unless the idle second-level cell
* passes it to the output stage; the others follow s0. With s0 on all four, a change of s0 alone switched pairs
* on eight taps from tap 0 up, and at ss, 2.0 GHz the deep taps still moved by 0.2 to 0.3 ps a period at the
* end of a 10-period hold. The cell that the idle second-level cell passes on must still follow s0, because the
* output stage's idle pair feeds its tap through: held, it moved the tree's delay by up to 4.3 ps at ss.

.subckt mux8 vcc vdd vss vbn i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n s0 s1 s2
+ yp yn

* first level
X10    vcc  vdd  vss  vbn  i0p  i0n  i1p  i1n  g0  a0p  a0n  cml_mux2
X11    vcc  vdd  vss  vbn  i2p  i2n  i3p  i3n  g1  a1p  a1n  cml_mux2
X12    vcc  vdd  vss  vbn  i4p  i4n  i5p  i5n  g2  a2p  a2n  cml_mux2
X13    vcc  vdd  vss  vbn  i6p  i6n  i7p  i7n  s0  a3p  a3n  cml_mux2

* second level
X20    vcc  vdd  vss  vbn  a0p  a0n  a1p  a1n  s1  b0p  b0n  cml_mux2
X21    vcc  vdd  vss  vbn  a2p  a2n  a3p  a3n  s1  b1p  b1n  cml_mux2

* output stage
X30    vcc  vdd  vss  vbn  b0p  b0n  b1p  b1n  s2  yp   yn   cml_mux2

* first-level selects
* g0 = s0 + s1
XM0p1  n0a  s0   vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ two in series
XM0p2  n0   s1   n0a  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XM0n1  n0   s0   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM0n2  n0   s1   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM0ip  g0   n0   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM0in  g0   n0   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* g1 = s0 + s2 /s1
XMbp   s1b  s1   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMbn   s1b  s1   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM1p1  n1a  s0   vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XM1p2  n1   s2   n1a  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XM1p3  n1   s1b  n1a  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XM1n1  n1   s0   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM1n2  n1   s2   n1b  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM1n3  n1b  s1b  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM1ip  g1   n1   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM1in  g1   n1   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* g2 = s0 + s1 s2
XM2p1  n2a  s0   vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XM2p2  n2   s1   n2a  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XM2p3  n2   s2   n2a  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XM2n1  n2   s0   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM2n2  n2   s1   n2b  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ two in series
XM2n3  n2b  s2   vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM2ip  g2   n2   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM2in  g2   n2   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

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
