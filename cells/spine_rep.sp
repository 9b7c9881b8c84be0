* ------------------------------------------------------------------------------------------------------------
* spine_rep.sp   Spine stand-in repeater, two CML stages
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP: it stands in for a clock spine repeater and runs from vcc_sp, which follows vcc.
* Junction areas are left to the kit, which computes them from w and ng.
* Two stages: one CML stage has a gain of only about 2 at 2.0 GHz and 125 C, and behind an AC-coupled
* segment it held the swing only for segments of about 60 ps.

.subckt spine_rep vcc_sp vss vbn inp inn outp outn

* input stage
XRap   vcc_sp midn vss   rsil         w=2u   l=84.85u          ; 300 ohm: 300 mV at 1 mA
XRan   vcc_sp midp vss   rsil         w=2u   l=84.85u          ; 300 ohm: 300 mV at 1 mA
XQap   midn   inp  taila vss npn13G2  Nx=2                     ; 0.5 mA per Nx: gain at 125 C
XQan   midp   inn  taila vss npn13G2  Nx=2                     ; 0.5 mA per Nx: gain at 125 C
XMta   taila  vbn  vss   vss sg13_lv_nmos w=10u l=0.5u ng=10   ; 10 units: 1 mA

* output stage
XRbp   vcc_sp outn vss   rsil         w=2u   l=84.85u          ; 300 ohm: 300 mV at 1 mA
XRbn   vcc_sp outp vss   rsil         w=2u   l=84.85u          ; 300 ohm: 300 mV at 1 mA
XQbp   outn   midp tailb vss npn13G2  Nx=2                     ; 0.5 mA per Nx: gain at 125 C
XQbn   outp   midn tailb vss npn13G2  Nx=2                     ; 0.5 mA per Nx: gain at 125 C
XMtb   tailb  vbn  vss   vss sg13_lv_nmos w=10u l=0.5u ng=10   ; 10 units: 1 mA

.ends spine_rep
