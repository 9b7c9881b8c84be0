* ------------------------------------------------------------------------------------------------------------
* cml_driver.sp   Duty-restoring CML clock driver into the spine
* ------------------------------------------------------------------------------------------------------------
* Junction areas are left to the kit, which computes them from w and ng.
* The input is low-passed and AC-coupled, so the first stage slices it at its mean rather than at zero: the
* offsets of the line, the mux trees and the interpolator, which set the duty error, do not pass. DC-coupled,
* mismatch gave 44 to 58% at mid code. The coupling settles in about 3 ns after start-up or standby.

.subckt cml_driver vcc vss vbn inp inn outp outn

* common-mode tap
XRcp  inp   cm    vss   rsil          w=0.5u  l=363u           ; 5 kohm: 10 kohm across a 480 ohm load
XRcn  inn   cm    vss   rsil          w=0.5u  l=363u           ; 5 kohm: 10 kohm across a 480 ohm load

* low-pass
XRfp  inp   fp    vss   rsil          w=1u    l=70.84u         ; 500 ohm: 31 ps pole with 62 fF at tt
XRfn  inn   fn    vss   rsil          w=1u    l=70.84u         ; 500 ohm: 31 ps pole with 62 fF at tt
XCfp  fp    vss         cap_cmim      w=6.43u l=6.43u          ; 62 fF: rounds the ramps, keeps 75 mV at ss
XCfn  fn    vss         cap_cmim      w=6.43u l=6.43u          ; 62 fF: rounds the ramps, keeps 75 mV at ss

* coupling and bias
XCcp  fp    bp          cap_cmim      w=11.55u l=11.55u        ; 200 fF: 8x the stage input
XCcn  fn    bn          cap_cmim      w=11.55u l=11.55u        ; 200 fF: 8x the stage input
XRbp  bp    cm    vss   rsil          w=0.5u  l=180.8u         ; 2.5 kohm: 0.55 ns, settles in 3 ns
XRbn  bn    cm    vss   rsil          w=0.5u  l=180.8u         ; 2.5 kohm: 0.55 ns, settles in 3 ns

* slicing stage
XRap  vcc   midn  vss   rsil          w=2u    l=84.85u         ; 300 ohm: 300 mV at 1 mA
XRan  vcc   midp  vss   rsil          w=2u    l=84.85u         ; 300 ohm: 300 mV at 1 mA
XQap  midn  bp    taila vss npn13G2   Nx=2 selft=0             ; 0.5 mA per Nx: gain on a 100 mV sine
XQan  midp  bn    taila vss npn13G2   Nx=2 selft=0             ; 0.5 mA per Nx: gain on a 100 mV sine
XMta  taila vbn   vss   vss sg13_lv_nmos w=10u l=0.5u ng=10    ; 10 units: 1 mA

* output stage
XRp   vcc   outn  vss   rsil          w=4u    l=47.80u         ; 86 ohm: 300 mV at 3.5 mA, 0.9 mA/um
XRn   vcc   outp  vss   rsil          w=4u    l=47.80u         ; 86 ohm: 300 mV at 3.5 mA, 0.9 mA/um
XQp   outn  midp  tail  vss npn13G2   Nx=2 selft=0             ; 1.75 mA per Nx, under 3 mA per Nx
XQn   outp  midn  tail  vss npn13G2   Nx=2 selft=0             ; 1.75 mA per Nx, under 3 mA per Nx
XMt   tail  vbn   vss   vss sg13_lv_nmos w=35u l=0.5u ng=35    ; 35 units: 3.5 mA; 4.5 mA is 8.1 mW

.ends cml_driver
