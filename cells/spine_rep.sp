* ------------------------------------------------------------------------------------------------------------
* spine_rep.sp   Spine stand-in repeater, one CML stage
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP: it stands in for a clock spine repeater and runs from vcc_sp, outside the power row.
* The stage's gain is the swing over 2 VT (4.4 at 125 C) whatever its current, and the current sets the output
* time constant. At 0.3 mA into 1 kohm the outputs did not settle within a half period at ss and 125 C: a 5 ps
* phase step came out of twenty sections as a ring of +-13 ps, so the load is halved and the current doubled.
.subckt spine_rep vcc_sp vss vbn inp inn outp outn

* load
XRp        vcc_sp    outp      vss         rsil          w=0.5u l=35.7u        $ 500 ohm: 300 mV at 0.6 mA
XRn        vcc_sp    outn      vss         rsil          w=0.5u l=35.7u        $ 500 ohm: 300 mV at 0.6 mA

* pair and tail
XQp        outn      inp       tail  vss   npn13G2       Nx=1 selft=0          $ 0.3 mA, well under 3 mA
XQn        outp      inn       tail  vss   npn13G2       Nx=1 selft=0          $ 0.3 mA, well under 3 mA
XMt        tail      vbn       vss   vss   sg13_lv_nmos  w=6u l=0.5u ng=6      $ six unit tails: 0.6 mA

.ends spine_rep
