* ------------------------------------------------------------------------------------------------------------
* cml_mux2.sp   CML 2:1 mux, CMOS select on tail switches
* ------------------------------------------------------------------------------------------------------------
* sel = 0 passes a, sel = 1 passes b. One tail of 5 units is steered by an NMOS switch pair to the selected
* HBT pair, so the idle pair carries no current. Junction areas are left at 0: the kit computes them from
* w and ng.

.subckt cml_mux2 vcc vdd vss vbn ap an bp bn sel yp yn

* loads
XRp    vcc  yp    vss  rsil          w=0.5u  l=42u             $ 600 ohm: 300 mV at 0.5 mA
XRn    vcc  yn    vss  rsil          w=0.5u  l=42u             $ 600 ohm: 300 mV at 0.5 mA

* input pairs
XQap   yn   ap    ea   vss  npn13G2  Nx=1                      $ Nx 1: 0.5 mA, least input load
XQan   yp   an    ea   vss  npn13G2  Nx=1
XQbp   yn   bp    eb   vss  npn13G2  Nx=1
XQbn   yp   bn    eb   vss  npn13G2  Nx=1

* tail switches
XMsa   ea   selb  tail vss  sg13_lv_nmos  w=8u  l=0.13u  ng=4  $ wide: low Vgs leaves the tail in saturation at ss_cold
XMsb   eb   sel   tail vss  sg13_lv_nmos  w=8u  l=0.13u  ng=4  $ matched to XMsa

* tail
XMt    tail vbn   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=5  $ 5 units, 0.5 mA: 14 cells within 15 mW

* select inverter
XMip   selb sel   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ minimum drive, select is static
XMin   selb sel   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum drive

.ends cml_mux2
