* ------------------------------------------------------------------------------------------------------------
* cml_mux2.sp   CML 2:1 mux, CMOS select on tail switches
* ------------------------------------------------------------------------------------------------------------
* npn13G2 selft=0: self-heating is off, because with it the whole loop's operating point fails (NaN in the
* thermal node); no HBT here dissipates over 2 mW.
* One tail is steered to the selected HBT pair by an NMOS switch pair, so the idle pair carries no current.
* The switches sit between the emitters and the tail: with vdd on the selected gate they stay saturated and
* leave the tail 0.3 V of drain voltage at ss_cold. Junction areas are left at 0: the kit computes them
* from w and ng.

.subckt cml_mux2 vcc vdd vss vbn ap an bp bn sel yp yn

* loads
XRp    vcc  yp    vss  rsil          w=0.5u  l=47u             $ 670 ohm: 300 mV at 0.45 mA
XRn    vcc  yn    vss  rsil          w=0.5u  l=47u

* input pairs
XQap   yn   ap    ea   vss  npn13G2  Nx=1 selft=0                      $ Nx 1: 0.45 mA, least load on the tap
XQan   yp   an    ea   vss  npn13G2  Nx=1 selft=0
XQbp   yn   bp    eb   vss  npn13G2  Nx=1 selft=0
XQbn   yp   bn    eb   vss  npn13G2  Nx=1 selft=0

* tail switches
XMsa   ea   ga    tail vss  sg13_lv_nmos  w=12u  l=0.13u  ng=6  $ wide: low Vgs keeps the tail in saturation
XMsb   eb   gb    tail vss  sg13_lv_nmos  w=12u  l=0.13u  ng=6

* tail
XMt    tail vbl   vss  vss  sg13_lv_nmos  w=5u   l=0.5u   ng=5  $ 5 units: 14 cells within 15 mW

* bias filter
* A select change kicks the tail's drain, and through its gate the shared vbn: the other tree's output then
* wandered by up to 3 ps for about 8 periods at ss. Each cell filters its own gate line.
XRvb   vbn  vbl   vss  rsil          w=0.5u  l=143u            $ 2 kohm, 0.34 ns with 170 fF
XCvb   vbl  vss   cap_cmim           w=10.6u l=10.6u           $ 170 fF

* keep-alive
* A deselected pair with floating emitters charged them at every edge of its input for about 6 ns after a
* select change, a feed-through onto the output. About 1% of the tail keeps each pair biased.
XMka   ea   vbl   vss  vss  sg13_lv_nmos  w=0.15u l=2u   ng=1
XMkb   eb   vbl   vss  vss  sg13_lv_nmos  w=0.15u l=2u   ng=1

* select drivers
* Make-before-break: each switch gate rises fast and falls over about 0.5 ns, so the new pair conducts before
* the old one lets go. With the select and one inverter on the gates, both switches were off near the crossing
* (tail at 0.46 V): the tail's drain collapsed, the gate lines kicked vbn by 1 mV at ss, and the line and the
* weighted tree rang for ten periods.
XMip   selb sel   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ weak: gb falls late on a falling select
XMin   selb sel   vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ strong: gb rises early on a rising select
XMap   ga   sel   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ fast rise into the switch gate
XMan   ga   sel   vss  vss  sg13_lv_nmos  w=0.3u  l=0.6u   ng=1  $ weak: slow fall, both switches overlap
XMbp   gb   selb  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ as XMap, for the other switch
XMbn   gb   selb  vss  vss  sg13_lv_nmos  w=0.3u  l=0.6u   ng=1  $ as XMan, for the other switch

.ends cml_mux2
