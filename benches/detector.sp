Detector offset: skew at the pins where dec flips, both sweep directions
* ------------------------------------------------------------------------------------------------------------
* detector.sp   Detector offset bench at 2.0 GHz
* ------------------------------------------------------------------------------------------------------------
* The returned clock is a sine whose phase follows a skew trajectory (Vskew, in ps), so its skew walks through
* the flip point. Each skew used is measured at the detector's pins, never assumed: t_ret - t_ref between
* rising differential zero crossings, about the nearest reference edge (wrapped into -T/2 .. T/2).
* Run 1 holds -8 ps, then walks 1 ps a cycle to find the flip. It also measures the skew that the two clock
* stages add (their own mismatch), so run 2 is placed in pin skew. Run 2 holds 3 ps below the flip, walks
* up at 0.15 ps a cycle to 1.5 ps above it, then down to 4 ps below, because dec keeps its state over a band
* of about 2 ps. offset_ps is the mean of the rising and the falling flip, each the midpoint of the skews of
* the last edge before dec changes and the first after.
* Each run holds for 8 ns first, so that the clock coupling (1 ns) settles and dec takes its starting side.

.param vcc=1.8 vdd=1.2
.param period=500p
.param skew0=-8 skew1=10 skew2=10 hold=8n walkup=9n walkdown=0.1n

* ------------------------------------------------------------------------------------------------------------
* Clock shaping stage
* ------------------------------------------------------------------------------------------------------------
* The pins see real CML edges from a real source impedance.
.subckt bench_cml_stage vcc vss vbn inp inn outp outn
XRp    vcc   outp  vss          rsil          w=1u   l=42.5u          $ 300 ohm: 300 mV at 1 mA
XRn    vcc   outn  vss          rsil          w=1u   l=42.5u
XQp    outn  inp   tail  vss    npn13G2       Nx=1 selft=0
XQn    outp  inn   tail  vss    npn13G2       Nx=1 selft=0
XMt    tail  vbn   vss   vss    sg13_lv_nmos  w=10u  l=0.5u  ng=10    $ 10 units: 1 mA
.ends bench_cml_stage

* ------------------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------------------
Vcc    vcc   0     {vcc}
Vdd    vdd   0     {vdd}
Vdet   vcc   vccdet 0                                                $ detector supply current
* tail bias stand-in: (vcc - Vgs) over rsil, 100 uA at tt, tracking rsil as bias_gen does; bias_gen itself
* needs a supply ramp and 90 ns of settling, which the closed loop pays once
XRref  vcc   vbn   0     rsil          w=0.5u l=700u                         $ 9.4 kohm: 100 uA at tt
XMref  vbn   vbn   0     0     sg13_lv_nmos  w=1u  l=0.5u  ng=1              $ unit diode

* ------------------------------------------------------------------------------------------------------------
* Clocks: sines through 50 ohm, shaped by one CML stage
* ------------------------------------------------------------------------------------------------------------
* Both clocks start at their peak, so no latch starts balanced in the operating point.
Vsrp   srefp 0     SIN({vcc-0.15}  0.3  {1/period} 0 0 90)
Vsrn   srefn 0     SIN({vcc-0.15} -0.3  {1/period} 0 0 90)
Vskew  skew  0     PWL(0 {skew0} {hold} {skew0} {hold+walkup} {skew1} {hold+walkup+walkdown} {skew2})
Bstp   sretp 0     V = {vcc-0.15} + 0.3 * cos(2 * pi * (time - v(skew) * 1e-12) / {period})
Bstn   sretn 0     V = {vcc-0.15} - 0.3 * cos(2 * pi * (time - v(skew) * 1e-12) / {period})
Rsrp   srefp irefp 50
Rsrn   srefn irefn 50
Rstp   sretp iretp 50
Rstn   sretn iretn 50
Xshref vcc 0 vbn irefp irefn refp refn      bench_cml_stage
Xshret vcc 0 vbn iretp iretn retp retn      bench_cml_stage

* IBUF on ckin, its dummy on ckret
Xibuf  vcc 0 vbn refp refn ibufp ibufn      cml_buf
Xdummy vcc 0 vbn retp retn dummyp dummyn    cml_buf

* ------------------------------------------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------------------------------------------
Xdet   vccdet 0 vbn refp refn retp retn decp decn   detector
Xc2c   vcc vdd 0 vbn decp decn dec          cml2cmos

.options noinit
.tran 2p 17n

.control
set num_threads=1
let per = 500e-12

* ------------------------------------------------------------------------------------------------------------
* Run 1: coarse, 8 ns at -8 ps, then rising 1 ps a cycle to +10 ps
* ------------------------------------------------------------------------------------------------------------
alterparam skew0 = -8
alterparam skew1 = 10
alterparam skew2 = 10
alterparam walkup = 9n
alterparam walkdown = 0.1n
reset
tran 2p 17n
let dec = v(decp) - v(decn)
let ret = v(retp) - v(retn)
let ref = v(refp) - v(refn)
meas tran coarse_start find dec at=8n
if coarse_start < 0
  let armed_c = 8n
else
  meas tran coarse_armed when dec=0 fall=1 td=8n
  let armed_c = coarse_armed
end
meas tran coarse_flip when dec=0 rise=1 td=$&armed_c
* A failed measure leaves every later name undefined, so no figure is printed from a stale value.
let tedge_c1 = coarse_flip - per
meas tran coarse_ret when ret=0 rise=1 td=$&tedge_c1
let tedge_c2 = coarse_ret - per / 2
meas tran coarse_ref when ref=0 rise=1 td=$&tedge_c2
meas tran coarse_source find v(skew) at=$&coarse_ret
let pinskew = coarse_ret - coarse_ref
set coarse = $&pinskew

* skew the clock stages add between the sources and the pins
let shift = pinskew * 1e12 - coarse_source
set stageskew = $&shift

* ------------------------------------------------------------------------------------------------------------
* Run 2: 8 ns at 3 ps below, rising 0.15 ps a cycle to 1.5 ps above, falling to 4 ps below
* ------------------------------------------------------------------------------------------------------------
let low = $coarse * 1e12 - $stageskew - 3
let high = low + 4.5
let last = low - 1
alterparam skew0 = $&low
alterparam skew1 = $&high
alterparam skew2 = $&last
alterparam walkup = 15n
alterparam walkdown = 18.5n
reset
tran 2p 41.5n
let dec = v(decp) - v(decn)
let ret = v(retp) - v(retn)
let ref = v(refp) - v(refn)
meas tran rise_start find dec at=8n
if rise_start < 0
  let armed_r = 8n
else
  meas tran rise_armed when dec=0 fall=1 td=8n
  let armed_r = rise_armed
end
meas tran rise_flip when dec=0 rise=1 td=$&armed_r
let tedge_r1 = rise_flip - per
meas tran rise_ret1 when ret=0 rise=1 td=$&tedge_r1
let tedge_r2 = rise_ret1 - per / 2
meas tran rise_ref1 when ref=0 rise=1 td=$&tedge_r2
let tedge_r3 = rise_flip - 2 * per
meas tran rise_ret0 when ret=0 rise=1 td=$&tedge_r3
let tedge_r4 = rise_ret0 - per / 2
meas tran rise_ref0 when ref=0 rise=1 td=$&tedge_r4
let rising = (rise_ret1 - rise_ref1 + rise_ret0 - rise_ref0) / 2

* the falling walk starts at 23 ns
meas tran fall_start find dec at=23n
if fall_start > 0
  let armed_f = 23n
else
  meas tran fall_armed when dec=0 rise=1 td=23n
  let armed_f = fall_armed
end
meas tran fall_flip when dec=0 fall=1 td=$&armed_f
let tedge_f1 = fall_flip - per
meas tran fall_ret1 when ret=0 rise=1 td=$&tedge_f1
let tedge_f2 = fall_ret1 - per / 2
meas tran fall_ref1 when ref=0 rise=1 td=$&tedge_f2
let tedge_f3 = fall_flip - 2 * per
meas tran fall_ret0 when ret=0 rise=1 td=$&tedge_f3
let tedge_f4 = fall_ret0 - per / 2
meas tran fall_ref0 when ref=0 rise=1 td=$&tedge_f4
let falling = (fall_ret1 - fall_ref1 + fall_ret0 - fall_ref0) / 2
meas tran idet avg i(Vdet) from=8n to=41n

* ------------------------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------------------------
let rise_ps = rising * 1e12
let fall_ps = falling * 1e12
let offset = (rise_ps + fall_ps) / 2
let current = idet * 1e3
echo offset_rise_ps = $&rise_ps
echo offset_fall_ps = $&fall_ps
echo offset_ps = $&offset
echo supply_ma = $&current
rusage time
.endc
.end
