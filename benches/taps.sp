Coarse line taps: IBUF and sixteen cells, tap delays and duty
* ------------------------------------------------------------------------------------------------------------
* taps.sp   Coarse line tap delays and duty cycle
* ------------------------------------------------------------------------------------------------------------

.param vcc=1.8 vdd=1.2
.param fclk=2.0e9 pulse_error=0
.param period={1/fclk} high={period/2+pulse_error} start=1n edge=40p

.include $ROOT/cells/top/coarse_line.sp

* supplies
Vcc      vcc      0  {vcc}
Vline    vccline  0  {vcc}

* tail bias stand-in: (vcc - Vgs) over rsil, 100 uA at tt, tracking rsil as bias_gen does; bias_gen itself
* needs a supply ramp and 90 ns of settling, which the closed loop pays once
XRref  vcc   vbn   0     rsil          w=0.5u l=700u                         $ 9.4 kohm: 100 uA at tt
XMref  vbn   vbn   0     0     sg13_lv_nmos  w=1u  l=0.5u  ng=1              $ unit diode

* clock source, 50 ohm, 40 ps edges, riding on vcc
* The clock starts from its common mode so that every pair starts balanced: a switched start leaves the on
* devices self-heated, an offset that decays over about 5 ns and skews the duty cycle.
Vsp  sp  vcc  pwl(0 -0.15 {start} -0.15 {start+edge/2} 0 {start+edge} 0 {start+high} 0 {start+high+edge} -0.3
+                 {start+period} -0.3 {start+period+edge} 0 r={start+edge})
Vsn  sn  vcc  pwl(0 -0.15 {start} -0.15 {start+edge/2} -0.3 {start+edge} -0.3 {start+high} -0.3 {start+high+edge} 0
+                 {start+period} 0 {start+period+edge} -0.3 r={start+edge})
Rsp  sp  inp  50
Rsn  sn  inn  50

* input buffer, with the divider input stood in by one cell
Xibuf     vcc  0  vbn  inp  inn  linep  linen  cml_buf
Xdivload  vcc  0  vbn  linep  linen  dvp  dvn  cml_delay

* line
Xline  vccline 0 vbn linep linen
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n
+ t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n coarse_line

* one mux2 input on every tap, stood in by one cell
Xload0   vcc 0 vbn t0p  t0n  l0p  l0n  cml_delay
Xload1   vcc 0 vbn t1p  t1n  l1p  l1n  cml_delay
Xload2   vcc 0 vbn t2p  t2n  l2p  l2n  cml_delay
Xload3   vcc 0 vbn t3p  t3n  l3p  l3n  cml_delay
Xload4   vcc 0 vbn t4p  t4n  l4p  l4n  cml_delay
Xload5   vcc 0 vbn t5p  t5n  l5p  l5n  cml_delay
Xload6   vcc 0 vbn t6p  t6n  l6p  l6n  cml_delay
Xload7   vcc 0 vbn t7p  t7n  l7p  l7n  cml_delay
Xload8   vcc 0 vbn t8p  t8n  l8p  l8n  cml_delay
Xload9   vcc 0 vbn t9p  t9n  l9p  l9n  cml_delay
Xload10  vcc 0 vbn t10p t10n l10p l10n cml_delay
Xload11  vcc 0 vbn t11p t11n l11p l11n cml_delay
Xload12  vcc 0 vbn t12p t12n l12p l12n cml_delay
Xload13  vcc 0 vbn t13p t13n l13p l13n cml_delay
Xload14  vcc 0 vbn t14p t14n l14p l14n cml_delay
Xload15  vcc 0 vbn t15p t15n l15p l15n cml_delay

* A 5 ps maximum step and KLU gave tap 15's duty to 0.01% and the cell delay to 0.06 ps of a 2 ps step.
.options klu
.tran 1p 13.2n 0 5p

.control
run

* differential taps
let line = v(linep)-v(linen)
let d0 = v(t0p)-v(t0n)
let d1 = v(t1p)-v(t1n)
let d2 = v(t2p)-v(t2n)
let d3 = v(t3p)-v(t3n)
let d4 = v(t4p)-v(t4n)
let d5 = v(t5p)-v(t5n)
let d6 = v(t6p)-v(t6n)
let d7 = v(t7p)-v(t7n)
let d8 = v(t8p)-v(t8n)
let d9 = v(t9p)-v(t9n)
let d10 = v(t10p)-v(t10n)
let d11 = v(t11p)-v(t11n)
let d12 = v(t12p)-v(t12n)
let d13 = v(t13p)-v(t13n)
let d14 = v(t14p)-v(t14n)
let d15 = v(t15p)-v(t15n)

* tap delays: each edge followed from the line input down the taps, rise and fall averaged
meas tran rise_in when line=0 rise=1 td=8.8n
meas tran fall_in when line=0 fall=1 td=8.8n
meas tran rise0 when d0=0 rise=1 td=$&rise_in
meas tran fall0 when d0=0 fall=1 td=$&fall_in
let td_tap0_ps = 0.5e12*(rise0-rise_in+fall0-fall_in)
print td_tap0_ps
meas tran rise1 when d1=0 rise=1 td=$&rise0
meas tran fall1 when d1=0 fall=1 td=$&fall0
let td_tap1_ps = 0.5e12*(rise1-rise_in+fall1-fall_in)
print td_tap1_ps
meas tran rise2 when d2=0 rise=1 td=$&rise1
meas tran fall2 when d2=0 fall=1 td=$&fall1
let td_tap2_ps = 0.5e12*(rise2-rise_in+fall2-fall_in)
print td_tap2_ps
meas tran rise3 when d3=0 rise=1 td=$&rise2
meas tran fall3 when d3=0 fall=1 td=$&fall2
let td_tap3_ps = 0.5e12*(rise3-rise_in+fall3-fall_in)
print td_tap3_ps
meas tran rise4 when d4=0 rise=1 td=$&rise3
meas tran fall4 when d4=0 fall=1 td=$&fall3
let td_tap4_ps = 0.5e12*(rise4-rise_in+fall4-fall_in)
print td_tap4_ps
meas tran rise5 when d5=0 rise=1 td=$&rise4
meas tran fall5 when d5=0 fall=1 td=$&fall4
let td_tap5_ps = 0.5e12*(rise5-rise_in+fall5-fall_in)
print td_tap5_ps
meas tran rise6 when d6=0 rise=1 td=$&rise5
meas tran fall6 when d6=0 fall=1 td=$&fall5
let td_tap6_ps = 0.5e12*(rise6-rise_in+fall6-fall_in)
print td_tap6_ps
meas tran rise7 when d7=0 rise=1 td=$&rise6
meas tran fall7 when d7=0 fall=1 td=$&fall6
let td_tap7_ps = 0.5e12*(rise7-rise_in+fall7-fall_in)
print td_tap7_ps
meas tran rise8 when d8=0 rise=1 td=$&rise7
meas tran fall8 when d8=0 fall=1 td=$&fall7
let td_tap8_ps = 0.5e12*(rise8-rise_in+fall8-fall_in)
print td_tap8_ps
meas tran rise9 when d9=0 rise=1 td=$&rise8
meas tran fall9 when d9=0 fall=1 td=$&fall8
let td_tap9_ps = 0.5e12*(rise9-rise_in+fall9-fall_in)
print td_tap9_ps
meas tran rise10 when d10=0 rise=1 td=$&rise9
meas tran fall10 when d10=0 fall=1 td=$&fall9
let td_tap10_ps = 0.5e12*(rise10-rise_in+fall10-fall_in)
print td_tap10_ps
meas tran rise11 when d11=0 rise=1 td=$&rise10
meas tran fall11 when d11=0 fall=1 td=$&fall10
let td_tap11_ps = 0.5e12*(rise11-rise_in+fall11-fall_in)
print td_tap11_ps
meas tran rise12 when d12=0 rise=1 td=$&rise11
meas tran fall12 when d12=0 fall=1 td=$&fall11
let td_tap12_ps = 0.5e12*(rise12-rise_in+fall12-fall_in)
print td_tap12_ps
meas tran rise13 when d13=0 rise=1 td=$&rise12
meas tran fall13 when d13=0 fall=1 td=$&fall12
let td_tap13_ps = 0.5e12*(rise13-rise_in+fall13-fall_in)
print td_tap13_ps
meas tran rise14 when d14=0 rise=1 td=$&rise13
meas tran fall14 when d14=0 fall=1 td=$&fall13
let td_tap14_ps = 0.5e12*(rise14-rise_in+fall14-fall_in)
print td_tap14_ps
meas tran rise15 when d15=0 rise=1 td=$&rise14
meas tran fall15 when d15=0 fall=1 td=$&fall14
let td_tap15_ps = 0.5e12*(rise15-rise_in+fall15-fall_in)
print td_tap15_ps
let td_cell_ps = (td_tap15_ps-td_tap0_ps)/15
print td_cell_ps

* duty cycle over one period late in the run
* Tap 15 settles last: at ss its duty undershoots to 47.6% near 10 ns and holds 48.2% from 12 ns on.
meas tran up0 when d0=0 rise=1 td=12n
meas tran down0 when d0=0 fall=1 td=$&up0
meas tran next0 when d0=0 rise=1 td=$&down0
let duty_t0_pct = 100*(down0-up0)/(next0-up0)
print duty_t0_pct
meas tran up7 when d7=0 rise=1 td=12n
meas tran down7 when d7=0 fall=1 td=$&up7
meas tran next7 when d7=0 rise=1 td=$&down7
let duty_t7_pct = 100*(down7-up7)/(next7-up7)
print duty_t7_pct
meas tran up15 when d15=0 rise=1 td=12n
meas tran down15 when d15=0 fall=1 td=$&up15
meas tran next15 when d15=0 rise=1 td=$&down15
let duty_t15_pct = 100*(down15-up15)/(next15-up15)
print duty_t15_pct

* swing and supply current
meas tran swing_t15 pp v(t15p) from=12n to=13.2n
let swing_t15_mv = 1e3*swing_t15
meas tran line_current avg i(Vline) from=12n to=13.2n
let cell_current_ma = -1e3*line_current/16
print swing_t15_mv
print cell_current_ma
rusage time
.endc

.end
