Cuydel driver bench: duty cycle into the first spine segment at 2.0 GHz, mid code
* ------------------------------------------------------------------------------------------------------------
* driver.sp   Driver duty cycle into the spine's first segment
* ------------------------------------------------------------------------------------------------------------
* The clock comes from a 50 ohm source through the forward path at mid code (P = 240: interval 7, fine 16):
* IBUF with the divider's counter as its second load, the coarse line, both mux trees and the interpolator. Duty
* is the high time of outp - outn over its period, averaged over four cycles from 11.5 ns, because at ss the
* path and the spine's bias settle near 11 ns after the supply ramp.

.include $ROOT/cells/top/coarse_line.sp
.include $ROOT/cells/top/mux8.sp

.param vcc=1.8 vdd=1.2
.param period=500p edge=40p high=210p ramp=2n

* ------------------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------------------
* The supplies ramp from zero as in the loop deck. With every supply at full value from time zero, 7 of 8
* mismatch samples at ss found no operating point (time step too small in IBUF).
Vcc    vcc      0  pwl(0 0 {ramp} {vcc})
Vdd    vdd      0  pwl(0 0 {ramp} {vdd})
Vsp    vcc_sp   0  pwl(0 0 {ramp} {vcc})
Vdrv   vcc_drv  0  pwl(0 0 {ramp} {vcc})

* tail bias stand-in: (vcc - Vgs) over rsil, 100 uA at tt, tracking rsil as bias_gen does; bias_gen itself
* needs a supply ramp and 90 ns of settling, which the closed loop pays once
* The stand-in has a supply of its own that does not ramp, because through its 9.4 kohm the tail gates of the
* whole path charged with a time constant of tens of ns (vbn 0.13 V at 3 ns at ss).
Vbias  vcc_bias 0  {vcc}
XRref  vcc_bias vbn  0  rsil          w=0.5u l=700u                   $ 9.4 kohm: 100 uA at tt
XMref  vbn      vbn  0  0  sg13_lv_nmos  w=1u  l=0.5u  ng=1           $ unit diode

* ------------------------------------------------------------------------------------------------------------
* Clock source, 50 ohm each side, riding on vcc
* ------------------------------------------------------------------------------------------------------------
* Both sides sit at the common mode through the ramp, so every pair starts balanced.
Vckp   srcp     vcc  pwl(0 -0.15 {ramp} -0.15 {ramp+edge/2} 0 {ramp+edge/2+high} 0 {ramp+1.5*edge+high} -0.3
+                        {ramp+period-edge/2} -0.3 {ramp+period+edge/2} 0) r={ramp+edge/2}
Vckn   srcn     vcc  pwl(0 -0.15 {ramp} -0.15 {ramp+edge/2} -0.3 {ramp+edge/2+high} -0.3 {ramp+1.5*edge+high} 0
+                        {ramp+period-edge/2} 0 {ramp+period+edge/2} -0.3) r={ramp+edge/2}
Rsp    srcp     ckp  50
Rsn    srcn     ckn  50

* controls at mid code: even tap 8, odd tap 7, 16 units on the odd side
Vhi    vhi      0    {vdd}
Rhi    vhi      hi   1k
Rlo    0        lo   1k

* ------------------------------------------------------------------------------------------------------------
* Forward path
* ------------------------------------------------------------------------------------------------------------
XIBUF vcc 0 vbn ckp ckn inp inn       cml_buf
XDIV  vcc vdd 0 vbn inp inn lo dvp dvn cml_counter
XLINE vcc 0 vbn inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n
+     t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n coarse_line
XMUXE vcc vdd 0 vbn t0p t0n t2p t2n t4p t4n t6p t6n t8p t8n t10p t10n t12p t12n t14p t14n
+     lo lo hi evp evn mux8
XMUXO vcc vdd 0 vbn t1p t1n t3p t3n t5p t5n t7p t7n t9p t9n t11p t11n t13p t13n t15p t15n
+     hi hi lo odp odn mux8
XPI   vcc vdd 0 vbn evp evn odp odn
+     hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+     pip pin interp

* driver and its load
XDUT  vcc_drv 0 vbn pip pin outp outn cml_driver
XSB   vcc_sp 0 vbn_sp cm_sp           spine_bias
XS1   outp outn a1p a1n cm_sp 0       spine_seg
XR1   vcc_sp 0 vbn_sp a1p a1n b1p b1n spine_rep
XS2   b1p b1n a2p a2n cm_sp 0         spine_seg

* KLU gave the same duty to 0.01% as the default solver here, with 10% less CPU. Without rshunt (1e12 ohm from
* every node to ground, 1 pA at 1 V) the operating point at zero supply met a singular matrix in a resistor's
* inner node and took over 4000 iterations of gmin stepping, about 21 CPU s at ss; with it, about 1 s.
.options klu rshunt=1e12
.save v(outp) v(outn) i(vdrv)

* The step is held to 5 ps: at 10 ps the first clock edge after the ramp stopped the run in IBUF at 125 C
* (time step too small at 2.26 ns, fast transistors at either passives corner).
.tran 10p 14.2n 0 5p

.control
run
let diff = v(outp) - v(outn)

* ------------------------------------------------------------------------------------------------------------
* Duty over four cycles from 11.5 ns, its edges counted first
* ------------------------------------------------------------------------------------------------------------
let per = 500e-12
meas tran rise1 when diff=0 rise=1 td=11.5n
meas tran rise2 when diff=0 rise=2 td=11.5n
meas tran rise3 when diff=0 rise=3 td=11.5n
meas tran rise4 when diff=0 rise=4 td=11.5n
meas tran rise5 when diff=0 rise=5 td=11.5n
meas tran fall1 when diff=0 fall=1 td=$&rise1
meas tran fall2 when diff=0 fall=2 td=$&rise1
meas tran fall3 when diff=0 fall=3 td=$&rise1
meas tran fall4 when diff=0 fall=4 td=$&rise1
* every period within a quarter of nominal, and every fall before the next rise
let quarter = per / 4
let periods_ok = (abs(rise2 - rise1 - per) lt quarter) and (abs(rise3 - rise2 - per) lt quarter)
let periods_ok = periods_ok and (abs(rise4 - rise3 - per) lt quarter) and (abs(rise5 - rise4 - per) lt quarter)
let order_ok = (fall1 lt rise2) and (fall2 lt rise3) and (fall3 lt rise4) and (fall4 lt rise5)
if periods_ok and order_ok
  let high = (fall1 + fall2 + fall3 + fall4 - rise1 - rise2 - rise3 - rise4) / 4
  let duty_pct = 100 * high / ((rise5 - rise1) / 4)
  print duty_pct
else
  echo "driver: an output period in the window is missing an edge or is off by over a quarter"
end

* driver supply current, its own source
meas tran driver_current avg i(vdrv) from=11.5n to=14n
let driver_ma = -1000 * driver_current
print driver_ma
rusage time
.endc

.end
