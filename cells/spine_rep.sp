* ------------------------------------------------------------------------------------------------------------
* spine_rep.sp   Spine stand-in CML repeater on its own supply
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP: it stands in for the clock spine and runs from vcc_sp, which follows vcc.
* Junction areas are left to the kit, which computes them from w and ng.

.subckt spine_rep vcc_sp vss vbn inp inn outp outn

* loads
XRp   vcc_sp outn vss  rsil         w=2u   l=84.85u            ; 300 ohm: 300 mV swing at 1 mA
XRn   vcc_sp outp vss  rsil         w=2u   l=84.85u            ; 300 ohm: 300 mV swing at 1 mA

* pair
XQp   outn   inp  tail vss npn13G2  Nx=1                       ; 1 mA, below 3 mA per Nx, least input load
XQn   outp   inn  tail vss npn13G2  Nx=1                       ; 1 mA, below 3 mA per Nx, least input load

* tail
XMt   tail   vbn  vss  vss sg13_lv_nmos w=10u l=0.5u ng=10     ; 10 units: 1 mA

.ends spine_rep
