* ------------------------------------------------------------------------------------------------------------
* spine_rep.sp   Spine stand-in repeater, one CML stage
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP: it stands in for a clock spine repeater and runs from vcc_sp, outside the power row.
* The stage's gain is the swing over 2 VT (4.4 at 125 C) whatever its current, so a small current on a small
* segment restores the clock as well as a large one. The current only sets the output time constant.
.subckt spine_rep vcc_sp vss vbn inp inn outp outn

* load
XRp        vcc_sp    outp      vss         rsil          w=0.5u l=71.4u        $ 1 kohm: 300 mV at 0.3 mA
XRn        vcc_sp    outn      vss         rsil          w=0.5u l=71.4u        $ 1 kohm: 300 mV at 0.3 mA

* pair and tail
XQp        outn      inp       tail  vss   npn13G2       Nx=1 selft=0          $ 0.15 mA, well under 3 mA
XQn        outp      inn       tail  vss   npn13G2       Nx=1 selft=0          $ 0.15 mA, well under 3 mA
XMt        tail      vbn       vss   vss   sg13_lv_nmos  w=3u l=0.5u ng=3      $ three unit tails: 0.3 mA

.ends spine_rep
