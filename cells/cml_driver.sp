* ------------------------------------------------------------------------------------------------------------
* cml_driver.sp   CML clock driver into the spine's first segment
* ------------------------------------------------------------------------------------------------------------
* Junction areas are left to the kit, which computes them from w and ng.

.subckt cml_driver vcc vss vbn inp inn outp outn

* loads
XRp   vcc  outn vss  rsil             w=4u   l=41.68u          ; 75 ohm: 300 mV at 4 mA, 1 mA/um peak
XRn   vcc  outp vss  rsil             w=4u   l=41.68u          ; 75 ohm: 300 mV at 4 mA, 1 mA/um peak

* pair
XQp   outn inp  tail vss npn13G2      Nx=2                     ; 2 mA per Nx at full switch
XQn   outp inn  tail vss npn13G2      Nx=2                     ; 2 mA per Nx at full switch

* tail
XMt   tail vbn  vss  vss sg13_lv_nmos w=40u  l=0.5u ng=40      ; 40 units: 4 mA, 7.2 mW

.ends cml_driver
