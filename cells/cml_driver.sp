* ------------------------------------------------------------------------------------------------------------
* cml_driver.sp   Duty-restoring CML clock driver into the spine
* ------------------------------------------------------------------------------------------------------------
* Junction areas are left to the kit, which computes them from w and ng.
* The input is low-passed and AC-coupled, so the first stage slices it at its mean rather than at zero: the
* offsets of the line, the mux trees and the interpolator, which set the duty error, do not pass. DC-coupled,
* mismatch gave 44 to 58% at mid code. The coupling settles in about 3 ns after start-up or standby.
* The slicing pair's bias returns to the outputs, crossed and low-passed, so the output's mean sets the slicing
* threshold and pulls the duty towards 50%. This corrects the offsets of both pairs and the duty error that the
* input still carries. The pair offsets are about 5 mV each at 125 C, because the kit draws an HBT's area
* mismatch (10%) once a device whatever its Nx, and without the correction they spread the duty over 43 to 54%
* at ss. The correction's time constant is ten clock periods, so a single edge does not move it, and at ss it
* is within 0.1% of its final duty about 10 ns after the supply ramp.

.subckt cml_driver vcc vss vbn inp inn outp outn

* low-pass
XRfp  inp   fp    vss   rsil          w=1u    l=70.84u         ; 500 ohm: 31 ps pole with 62 fF at tt
XRfn  inn   fn    vss   rsil          w=1u    l=70.84u         ; 500 ohm: 31 ps pole with 62 fF at tt
XCfp  fp    vss         cap_cmim      w=6.43u l=6.43u          ; 62 fF: rounds the ramps, keeps 75 mV at ss
XCfn  fn    vss         cap_cmim      w=6.43u l=6.43u          ; 62 fF: rounds the ramps, keeps 75 mV at ss

* coupling and bias
XCcp  fp    bp          cap_cmim      w=11.55u l=11.55u        ; 200 fF: 8x the stage input
XCcn  fn    bn          cap_cmim      w=11.55u l=11.55u        ; 200 fF: 8x the stage input
XRbp  bp    gp    vss   rsil          w=0.5u  l=180.8u         ; 2.5 kohm: 0.55 ns, settles in 3 ns
XRbn  bn    gn    vss   rsil          w=0.5u  l=180.8u         ; 2.5 kohm: 0.55 ns, settles in 3 ns

* duty correction
XRgp  outn  gp    vss   rsil          w=0.5u  l=363u           ; 5 kohm: 5 ns with the two capacitors
XRgn  outp  gn    vss   rsil          w=0.5u  l=363u           ; 5 kohm: 5 ns with the two capacitors
XCgp  gp    gn          cap_cmim      w=12.91u l=12.91u        ; 0.25 pF, top plate on gp
XCgn  gn    gp          cap_cmim      w=12.91u l=12.91u        ; 0.25 pF, top plate on gn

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
