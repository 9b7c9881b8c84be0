* ------------------------------------------------------------------------------------------------------------
* cml2cmos.sp   CML to 1.2 V CMOS converter
* ------------------------------------------------------------------------------------------------------------
* out is high while inp is above inn. Junction areas are left at 0: the kit computes them from w and ng. Wire
* loads (Cw...) are estimates for the schematic.

.subckt cml2cmos vcc vdd vss vbn inp inn out

* level shift
XMfp   vcc   inp   fp    vss    sg13_lv_nmos  w=4u   l=0.13u ng=2             $ follower: inputs about 0.9 V at tt
XMfn   vcc   inn   fn    vss    sg13_lv_nmos  w=4u   l=0.13u ng=2             $ matched to XMfp
XMbp   fp    vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit: 0.1 mA
XMbn   fn    vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit

* comparator
* Both output devices are mirrors, so the output swings rail to rail and rises and falls alike.
XMip   da    fp    tail  vss    sg13_lv_nmos  w=2u   l=0.13u ng=1             $ full steer on 0.25 V
XMin   db    fn    tail  vss    sg13_lv_nmos  w=2u   l=0.13u ng=1             $ matched to XMip
XMt    tail  vbn   vss   vss    sg13_lv_nmos  w=2u   l=0.5u  ng=2             $ 2 units: 0.2 mA from vdd
XMda   da    da    vdd   vdd    sg13_lv_pmos  w=2u   l=0.26u ng=1             $ diode, long l: mirror accuracy
XMoa   cmp   da    vdd   vdd    sg13_lv_pmos  w=2u   l=0.26u ng=1             $ sources 0.2 mA into cmp
XMdb   db    db    vdd   vdd    sg13_lv_pmos  w=2u   l=0.26u ng=1             $ matched to XMda
XMob   mb    db    vdd   vdd    sg13_lv_pmos  w=2u   l=0.26u ng=1
XMmb   mb    mb    vss   vss    sg13_lv_nmos  w=1u   l=0.26u ng=1             $ NMOS mirror diode
XMsb   cmp   mb    vss   vss    sg13_lv_nmos  w=1u   l=0.26u ng=1             $ sinks 0.2 mA from cmp
Cwc    cmp   vss   1f                                                         $ wire estimate

* output buffer
XMp1   o1    cmp   vdd   vdd    sg13_lv_pmos  w=1u   l=0.13u ng=1             $ small: light load on cmp
XMn1   o1    cmp   vss   vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1
XMp2   out   o1    vdd   vdd    sg13_lv_pmos  w=4u   l=0.13u ng=2             $ 40 ps edges into 20 fF
XMn2   out   o1    vss   vss    sg13_lv_nmos  w=2u   l=0.13u ng=1
Cwo    out   vss   3f                                                         $ wire estimate
.ends cml2cmos
