Cuydel driver bench: duty cycle into the first spine segment at 2.0 GHz
* ------------------------------------------------------------------------------------------------------------
* driver.sp   Driver duty cycle into the spine's first segment
* ------------------------------------------------------------------------------------------------------------
* The clock comes from a 50 ohm source through two cml_buf stages, which stand in for the forward path at mid
* code. Duty is the high time of outp - outn over its period, averaged over six cycles after settling.

.param vcc=1.8 vdd=1.2
.param period=500p edge=40p high=210p

* supplies and bias
Vcc   vcc    0   {vcc}
Vsp   vcc_sp 0   {vcc}
Vdrv  vcc_drv 0  {vcc}
Ibias vcc    vbn 100u
XMb   vbn    vbn 0 0 sg13_lv_nmos     w=1u   l=0.5u ng=1

* clock source, 50 ohm each side
* Both sides start at the common mode, so every pair starts balanced and as warm as it runs. A start with one
* side high heats one transistor of each pair by about 8 K, and the offset that leaves decays over 5 ns.
Vckp  srcp   0   pwl(0 {vcc-0.15} {edge/2} {vcc}     {edge/2+high} {vcc}     {1.5*edge+high} {vcc-0.3}
+                    {period-edge/2} {vcc-0.3} {period+edge/2} {vcc}) r={edge/2}
Vckn  srcn   0   pwl(0 {vcc-0.15} {edge/2} {vcc-0.3} {edge/2+high} {vcc-0.3} {1.5*edge+high} {vcc}
+                    {period-edge/2} {vcc}     {period+edge/2} {vcc-0.3}) r={edge/2}
Rsp   srcp   ckp 50
Rsn   srcn   ckn 50

* forward path stand-in
XF1   vcc 0 vbn ckp ckn f1p f1n       cml_buf
XF2   vcc 0 vbn f1p f1n f2p f2n       cml_buf

* driver and its load
XDUT  vcc_drv 0 vbn f2p f2n outp outn cml_driver
XS1   outp outn a1p a1n 0             spine_seg
XR1   vcc_sp 0 vbn a1p a1n b1p b1n    spine_rep
XS2   b1p b1n a2p a2n 0               spine_seg

.tran 2p 6n

.control
run
let diff = v(outp) - v(outn)

* duty over six cycles after 2.5 ns
meas tran rise1 when diff=0 rise=1 td=2.5n
meas tran rise2 when diff=0 rise=2 td=2.5n
meas tran rise3 when diff=0 rise=3 td=2.5n
meas tran rise4 when diff=0 rise=4 td=2.5n
meas tran rise5 when diff=0 rise=5 td=2.5n
meas tran rise6 when diff=0 rise=6 td=2.5n
meas tran rise7 when diff=0 rise=7 td=2.5n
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
meas tran driver_current avg i(vdrv) from=3n to=6n
let driver_ma = -1000 * driver_current
print driver_ma
rusage time
.endc

.end
