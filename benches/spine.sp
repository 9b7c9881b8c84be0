Cuydel spine bench: the clock through the spine stand-in at 2.0 GHz
* ------------------------------------------------------------------------------------------------------------
* spine.sp   Clock through the spine stand-in, driver to detector input
* ------------------------------------------------------------------------------------------------------------
.include $ROOT/cells/top/spine.sp

.param vcc=1.8 vdd=1.2
.param period=500p edge=30p high={period/2-edge} start=30n mark={start+76*period}
.param shift=5p step={start+44*period+period/2}

* supplies ramped as in the loop deck
Vvcc       vcc       0         pwl(0 0 2n {vcc})
Vsp        vcc_sp    0         pwl(0 0 2n {vcc})
Vclock     vclk      0         pwl(0 0 2n {vcc})

* IP tail bias stand-in for the driver and the far-end loads, as in the block benches
XRref      vcc       vbn       0     rsil          w=0.5u l=700u                 $ 9.4 kohm: 100 uA at tt
XMref      vbn       vbn       0     0     sg13_lv_nmos  w=1u  l=0.5u  ng=1      $ unit diode

* clock from the PLL: CML levels below its own supply, 50 ohm, 30 ps edges; both sides sit at the common
* mode until the spine's bias has settled. The marker source lifts one low half-period (the 77th) so that one
* high pulse lasts 1.5 periods, which dates the delay through the stand-in. From the 45th period every edge
* comes SHIFT later, as after a fine step of the loop: each step source adds the difference between a ramp
* and the same ramp SHIFT later, a trapezoid of SHIFT/EDGE of the swing.
Vckp       vclk      srcp_m    pwl(0 0.15 {start} 0.15 {start+edge} 0 {start+edge+high} 0 {start+2*edge+high} 0.3
+                                  {start+period} 0.3 {start+period+edge} 0) r={start+edge}
Vckn       vclk      srcn_m    pwl(0 0.15 {start} 0.15 {start+edge} 0.3 {start+edge+high} 0.3 {start+2*edge+high} 0
+                                  {start+period} 0 {start+period+edge} 0.3) r={start+edge}
Vmkp       srcp_m    srcp_k    pwl(0 0 {mark+edge+high} 0 {mark+2*edge+high} -0.3 {mark+period} -0.3 {mark+period+edge} 0)
Vmkn       srcn_m    srcn_k    pwl(0 0 {mark+edge+high} 0 {mark+2*edge+high} 0.3 {mark+period} 0.3 {mark+period+edge} 0)
Vsup       srcp_k    srcp_s    pulse(0 {-0.3*shift/edge} {step} {shift} {shift} {edge-shift} {period})
Vsdp       srcp_s    srcp      pulse(0 {0.3*shift/edge} {step+period/2} {shift} {shift} {edge-shift} {period})
Vsdn       srcn_k    srcn_s    pulse(0 {0.3*shift/edge} {step} {shift} {shift} {edge-shift} {period})
Vsun       srcn_s    srcn      pulse(0 {-0.3*shift/edge} {step+period/2} {shift} {shift} {edge-shift} {period})
Rsrcp      srcp      ckp       50
Rsrcn      srcn      ckn       50

* driver, spine stand-in, and the detector's input and the dummy buffer at the far end
Xdriver    vcc 0 vbn ckp ckn outp outn                              cml_driver
Xspine     vcc_sp 0 outp outn retp retn                             spine
Xdetin     vcc 0 vbn retp retn detp detn                            cml_buf
Xdummy     vcc 0 vbn retp retn dump dumn                            cml_buf

.tran 5p 72n 0 5p
.control
run
wrdata spine.txt v(outp)-v(outn) v(retp)-v(retn) i(vsp)
rusage time
.endc
.end
