Detector offset: skew at the pins where dec flips, both sweep directions
* ------------------------------------------------------------------------------------------------------------
* detector.sp   Detector offset bench at 2.0 GHz
* ------------------------------------------------------------------------------------------------------------
* The returned clock runs a few fs to 1 ps a period off the reference, so its skew walks through the flip
* point. The skew is never assumed: each one used is measured at the detector's pins, t_ret - t_ref between
* rising differential zero crossings, about the nearest reference edge (wrapped into -T/2 .. T/2).
* Run 1 finds the flip at 1 ps a cycle; runs 2 and 3 sweep 1.6 ps either side of it at 0.1 ps a cycle,
* skew rising and skew falling. offset_ps is the mean of the two fine flips.

.param vcc=1.8 vdd=1.2
.param period=500p slide=1p phase=0

* ------------------------------------------------------------------------------------------------------------
* Stand-ins
* ------------------------------------------------------------------------------------------------------------
* CML stage as in cml_buf: clock shaping, IBUF input load on both clocks, cml2cmos input load on dec
.subckt bench_cml_stage vcc vss vbn inp inn outp outn
XRp    vcc   outp  vss          rsil          w=1u   l=42.5u          $ 300 ohm: 300 mV at 1 mA
XRn    vcc   outn  vss          rsil          w=1u   l=42.5u
XQp    outn  inp   tail  vss    npn13G2       Nx=1
XQn    outp  inn   tail  vss    npn13G2       Nx=1
XMt    tail  vbn   vss   vss    sg13_lv_nmos  w=10u  l=0.5u  ng=10    $ 10 units: 1 mA
.ends bench_cml_stage

* ------------------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------------------
Vcc    vcc   0     {vcc}
Vdet   vcc   vccdet 0
Ibias  vcc   vbn   100u
XMbias vbn   vbn   0     0      sg13_lv_nmos  w=1u   l=0.5u  ng=1     $ unit reference: stands in for bias_gen

* ------------------------------------------------------------------------------------------------------------
* Clocks: sine through 50 ohm, shaped by one CML stage
* ------------------------------------------------------------------------------------------------------------
Vsrp   srefp 0     SIN({vcc-0.15}  0.3  {1/period}        0 0 0)
Vsrn   srefn 0     SIN({vcc-0.15} -0.3  {1/period}        0 0 0)
Vstp   sretp 0     SIN({vcc-0.15}  0.3  {1/(period+slide)} 0 0 {phase})
Vstn   sretn 0     SIN({vcc-0.15} -0.3  {1/(period+slide)} 0 0 {phase})
Rsrp   srefp irefp 50
Rsrn   srefn irefn 50
Rstp   sretp iretp 50
Rstn   sretn iretn 50
Xshref vcc 0 vbn irefp irefn refp refn      bench_cml_stage
Xshret vcc 0 vbn iretp iretn retp retn      bench_cml_stage

* IBUF on ckin, its dummy on ckret
Xibuf  vcc 0 vbn refp refn ibufp ibufn      bench_cml_stage
Xdummy vcc 0 vbn retp retn dummyp dummyn    bench_cml_stage

* ------------------------------------------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------------------------------------------
Xdet   vccdet 0 vbn refp refn retp retn decp decn   detector
Xc2c   vcc 0 vbn decp decn c2cp c2cn        bench_cml_stage

.options noinit
.tran 1p 15.5n

.control
set num_threads=1
let per = 500e-12
let settle = 3e-9
let cycles = 6

* run 1: coarse, skew from -12 ps at 1 ps a cycle
let step = 1e-12
let start = -12e-12
let ph = 360 * (cycles * step - start) / (per + step)
alterparam slide = $&step
alterparam phase = $&ph
reset
tran 1p 15.5n
let dec = v(decp) - v(decn)
let ret = v(retp) - v(retn)
let ref = v(refp) - v(refn)
meas tran coarse_flip when dec=0 rise=1 td=3n
let tedge = coarse_flip - per
meas tran coarse_ret when ret=0 rise=1 td=$&tedge
let tedge = coarse_ret - per / 2
meas tran coarse_ref when ref=0 rise=1 td=$&tedge
let skew = coarse_ret - coarse_ref - step / 2
set coarse = $&skew
echo coarse flip at skew $coarse

* run 2: fine, skew rising
let step = 0.1e-12
let start = $coarse - 2.5e-12
let ph = 360 * (cycles * step - start) / (per + step)
alterparam slide = $&step
alterparam phase = $&ph
reset
tran 1p 28n
let dec = v(decp) - v(decn)
let ret = v(retp) - v(retn)
let ref = v(refp) - v(refn)
meas tran rise_flip when dec=0 rise=1 td=3n
let tedge = rise_flip - per
meas tran rise_ret1 when ret=0 rise=1 td=$&tedge
let tedge = rise_ret1 - per / 2
meas tran rise_ref1 when ref=0 rise=1 td=$&tedge
let tedge = rise_flip - 2 * per
meas tran rise_ret0 when ret=0 rise=1 td=$&tedge
let tedge = rise_ret0 - per / 2
meas tran rise_ref0 when ref=0 rise=1 td=$&tedge
let skew = (rise_ret1 - rise_ref1 + rise_ret0 - rise_ref0) / 2
set rising = $&skew

* run 3: fine, skew falling
let step = -0.1e-12
let start = $coarse + 2.5e-12
let ph = 360 * (cycles * step - start) / (per + step)
alterparam slide = $&step
alterparam phase = $&ph
reset
tran 1p 28n
let dec = v(decp) - v(decn)
let ret = v(retp) - v(retn)
let ref = v(refp) - v(refn)
meas tran fall_flip when dec=0 fall=1 td=3n
let tedge = fall_flip - per
meas tran fall_ret1 when ret=0 rise=1 td=$&tedge
let tedge = fall_ret1 - per / 2
meas tran fall_ref1 when ref=0 rise=1 td=$&tedge
let tedge = fall_flip - 2 * per
meas tran fall_ret0 when ret=0 rise=1 td=$&tedge
let tedge = fall_ret0 - per / 2
meas tran fall_ref0 when ref=0 rise=1 td=$&tedge
let skew = (fall_ret1 - fall_ref1 + fall_ret0 - fall_ref0) / 2
set falling = $&skew

meas tran idet avg i(Vdet) from=3n to=19n
let rise_ps = $rising * 1e12
let fall_ps = $falling * 1e12
let offset = (rise_ps + fall_ps) / 2
let current = idet * 1e3
echo offset_rise_ps = $&rise_ps
echo offset_fall_ps = $&fall_ps
echo offset_ps = $&offset
echo supply_ma = $&current
rusage cputime
.endc
.end
