Cuydel driver bench: duty cycle into the first spine segment at 2.0 GHz, mid code
* ------------------------------------------------------------------------------------------------------------
* driver.sp   Driver duty cycle into the spine's first segment
* ------------------------------------------------------------------------------------------------------------
* The clock comes from a 50 ohm source through the forward path at mid code (P = 240: interval 7, fine 16):
* IBUF with a divider stage as its second load, the coarse line, both mux trees and the interpolator. Duty
* is the high time of outp - outn over its period, averaged over six cycles after 7.5 ns: at ss the line
* and the interpolator settle last, near 7 ns. The run goes to 11.6 ns so the seventh rise always falls in.

.include $ROOT/cells/top/coarse_line.sp
.include $ROOT/cells/top/mux8.sp

.param vcc=1.8 vdd=1.2
.param period=500p edge=40p high=210p

* supplies and bias
Vcc   vcc    0   {vcc}
Vdd   vdd    0   {vdd}
Vsp   vcc_sp 0   {vcc}
Vdrv  vcc_drv 0  {vcc}
* tail bias stand-in: (vcc - Vgs) over rsil, 100 uA at tt, tracking rsil as bias_gen does; bias_gen itself
* needs a supply ramp and 90 ns of settling, which the closed loop pays once
XRref  vcc   vbn   0     rsil          w=0.5u l=700u                         $ 9.4 kohm: 100 uA at tt
XMref  vbn   vbn   0     0     sg13_lv_nmos  w=1u  l=0.5u  ng=1              $ unit diode

* clock source, 50 ohm each side
* Both sides start at the common mode, so every pair starts balanced and as warm as it runs. A start with one
* side high heats one transistor of each pair by about 8 K, and the offset that leaves decays over 5 ns.
Vckp  srcp   0   pwl(0 {vcc-0.15} {edge/2} {vcc}     {edge/2+high} {vcc}     {1.5*edge+high} {vcc-0.3}
+                    {period-edge/2} {vcc-0.3} {period+edge/2} {vcc}) r={edge/2}
Vckn  srcn   0   pwl(0 {vcc-0.15} {edge/2} {vcc-0.3} {edge/2+high} {vcc-0.3} {1.5*edge+high} {vcc}
+                    {period-edge/2} {vcc}     {period+edge/2} {vcc-0.3}) r={edge/2}
Rsp   srcp   ckp 50
Rsn   srcn   ckn 50

* controls at mid code: even tap 8, odd tap 7, 16 units on the odd side
Vhi   vhi    0   {vdd}
Rhi   vhi    hi  1k
Rlo   0      lo  1k

* forward path
XIBUF vcc 0 vbn ckp ckn inp inn       cml_buf
XDIV  vcc vdd 0 vbn inp inn lo dvp dvn cml_div2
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

.tran 10p 11.6n

.control
run
let diff = v(outp) - v(outn)

* duty over six cycles after 7.5 ns
meas tran rise1 when diff=0 rise=1 td=7.5n
meas tran rise2 when diff=0 rise=2 td=7.5n
meas tran rise3 when diff=0 rise=3 td=7.5n
meas tran rise4 when diff=0 rise=4 td=7.5n
meas tran rise5 when diff=0 rise=5 td=7.5n
meas tran rise6 when diff=0 rise=6 td=7.5n
meas tran rise7 when diff=0 rise=7 td=7.5n
meas tran fall1 when diff=0 fall=1 td=$&rise1
meas tran fall2 when diff=0 fall=2 td=$&rise1
meas tran fall3 when diff=0 fall=3 td=$&rise1
meas tran fall4 when diff=0 fall=4 td=$&rise1
meas tran fall5 when diff=0 fall=5 td=$&rise1
meas tran fall6 when diff=0 fall=6 td=$&rise1
let high = (fall1 + fall2 + fall3 + fall4 + fall5 + fall6 - rise1 - rise2 - rise3 - rise4 - rise5 - rise6) / 6
let duty_pct = 100 * high / ((rise7 - rise1) / 6)
print duty_pct

* driver supply current, its own source
meas tran driver_current avg i(vdrv) from=8n to=11.5n
let driver_ma = -1000 * driver_current
print driver_ma
rusage time
.endc

.end
