* ------------------------------------------------------------------------------------------------------------
* div_clear.sp   CML one-shot: div_rst rising edge to two-cycle clear
* ------------------------------------------------------------------------------------------------------------
* npn13G2 selft=0: self-heating is off, because with it the whole loop's operating point fails (NaN in the
* thermal node); no HBT here dissipates over 2 mW.
* div_rst is CMOS (0/vdd). clrp/clrn is a CML pulse, high for two cycles of ckp from the first rising edge
* of ckp after div_rst rises, however long div_rst stays high. Junction areas are left at 0: the kit computes
* them from w and ng. Wire loads (Cw...) are estimates for the schematic.

.subckt div_clear vcc vdd vss vbn ckp ckn div_rst clrp clrn

* div_rst to CML
* Each cascode's base sits on the other output, as in the divider's clear: with bases on vcc the operating
* point does not converge.
XMrp   rstb  div_rst vdd vdd    sg13_lv_pmos  w=1u   l=0.13u ng=1             $ complement for the input pair
XMrn   rstb  div_rst vss vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1
XRrp   vcc   rp    vss          rsil          w=0.5u l=216.4u                 $ 3 kohm: 300 mV at 0.1 mA
XRrn   vcc   rn    vss          rsil          w=0.5u l=216.4u
XQrp   rp    rn    erp   vss    npn13G2       Nx=1 selft=0                            $ cascode: keeps vcc off the switch
XQrn   rn    rp    ern   vss    npn13G2       Nx=1 selft=0                            $ cascode
XMsp   erp   rstb  srst  vss    sg13_lv_nmos  w=2u   l=0.13u ng=1             $ CMOS gates: full steer
XMsn   ern   div_rst srst vss   sg13_lv_nmos  w=2u   l=0.13u ng=1
XMst   srst  vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit
XMkp   erp   vbn   vss   vss    sg13_lv_nmos  w=0.15u l=5u   ng=1             $ bleed: about 1 uA holds the idle cascode
XMkn   ern   vbn   vss   vss    sg13_lv_nmos  w=0.15u l=5u   ng=1             $ bleed

* clock level shift
XMfp   vcc   ckp   ckfp  vss    sg13_lv_nmos  w=16u  l=0.13u ng=8             $ as in the divider: clock high 1.02 V at ss_cold
XMfn   vcc   ckn   ckfn  vss    sg13_lv_nmos  w=16u  l=0.13u ng=8
XMbp   ckfp  vbn   vss   vss    sg13_lv_nmos  w=2u   l=0.5u  ng=2             $ 2 units: six clock gates at 2 GHz
XMbn   ckfn  vbn   vss   vss    sg13_lv_nmos  w=2u   l=0.5u  ng=2
Cwfp   ckfp  vss   6f                                                         $ wire estimate
Cwfn   ckfn  vss   6f                                                         $ wire estimate

* six latches: three flip-flops on the rising edge of ckp
Xl1    vcc vss vbn rp  rn  ckfn ckfp a1p a1n                 div_clear_latch
Xl2    vcc vss vbn a1p a1n ckfp ckfn a2p a2n                 div_clear_latch
Xl3    vcc vss vbn a2p a2n ckfn ckfp a3p a3n                 div_clear_latch
Xl4    vcc vss vbn a3p a3n ckfp ckfn a4p a4n                 div_clear_latch
Xl5    vcc vss vbn a4p a4n ckfn ckfp a5p a5n                 div_clear_latch
Xl6    vcc vss vbn a5p a5n ckfp ckfn a6p a6n                 div_clear_latch

* a2 and not a6: OR-NOR against a reference half a swing down
XRxp   vcc   clrp  vss          rsil          w=0.5u l=216.4u                 $ 3 kohm
XRxn   vcc   clrn  vss          rsil          w=0.5u l=216.4u                 $ matched
XQxa   clrp  a2n   ex    vss    npn13G2       Nx=1 selft=0                            $ Nx 1: 0.1 mA
XQxb   clrp  a6p   ex    vss    npn13G2       Nx=1 selft=0
XQxr   clrn  ref   ex    vss    npn13G2       Nx=1 selft=0                            $ reference side
XMxt   ex    vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit
Cwxp   clrp  vss   4f                                                         $ wire estimate
Cwxn   clrn  vss   4f                                                         $ wire estimate

* reference: a half-value load on one unit
XRref  vcc   ref   vss          rsil          w=0.5u l=108.2u                 $ 1.5 kohm: 150 mV at 0.1 mA
XQref  ref   vcc   eref  vss    npn13G2       Nx=1 selft=0                            $ cascode
XMref  eref  vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit
.ends div_clear

* ------------------------------------------------------------------------------------------------------------
* One-unit CML latch, transparent while track is above hold
* ------------------------------------------------------------------------------------------------------------
* A 1 uA bleed through XQk favours qp low (3 mV against a 300 mV swing). Without it the DC operating point of
* six idle latches sits on a symmetric saddle that gmin and source stepping do not leave; it also makes the
* one-shot wake up idle.
.subckt div_clear_latch vcc vss vbn dp dn track hold qp qn
XRp    vcc   qp    vss          rsil          w=0.5u l=216.4u                 $ 3 kohm: 300 mV at 0.1 mA
XRn    vcc   qn    vss          rsil          w=0.5u l=216.4u
XQdp   qn    dp    ed    vss    npn13G2       Nx=1 selft=0                            $ data pair
XQdn   qp    dn    ed    vss    npn13G2       Nx=1 selft=0
XQlp   qn    qp    el    vss    npn13G2       Nx=1 selft=0                            $ latch pair
XQln   qp    qn    el    vss    npn13G2       Nx=1 selft=0
XMtr   ed    track src   vss    sg13_lv_nmos  w=4u   l=0.13u ng=2             $ 4 um a unit, as in the divider
XMho   el    hold  src   vss    sg13_lv_nmos  w=4u   l=0.13u ng=2
XMt    src   vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit
XQk    qp    qn    ek    vss    npn13G2       Nx=1 selft=0                            $ 1 uA into qp while qn is high
XMk    ek    vbn   vss   vss    sg13_lv_nmos  w=0.15u l=5u   ng=1             $ bleed: about 1 uA
Cwp    qp    vss   3f                                                         $ wire estimate
Cwn    qn    vss   3f                                                         $ wire estimate
.ends div_clear_latch
