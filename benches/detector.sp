Detector offset: skew at the pins where dec flips, both sweep directions
* ------------------------------------------------------------------------------------------------------------
* detector.sp   Detector offset bench at 2.0 GHz
* ------------------------------------------------------------------------------------------------------------
* The returned clock is a sine whose phase follows a skew trajectory (Vskew, in ps), so its skew walks through
* the flip point. Each skew used is measured at the detector's pins, never assumed: t_ret - t_ref between
* rising differential zero crossings, about the nearest reference edge (wrapped into -T/2 .. T/2).
* The decision is dec sampled once a cycle, 50 ps before each reference edge at the pins, where the slave has
* held the master's resolved value for most of a period. Zero crossings of dec are not decisions, because at ss
* the master resolves late near the flip and dec dips through zero early in a cycle that still ends late.
* Both runs start on the late side, where the operating point leaves dec (both clocks at their peak put the
* sampler in track with its data high). Started on the early side, dec at ss took over 8 ns to fall.
* Run 1 holds 9 ps late, then walks down 1 ps a cycle to find the falling flip. It also measures the skew that
* the two clock stages add (their own mismatch), so run 2 is placed in pin skew. Run 2 holds 5.5 ps above that
* flip, walks down at 0.3 ps a cycle to 2.5 ps below it, then back up, because the decision keeps its state
* over a band of about 1 ps at tt and up to 3 ps at ss. offset_ps is the mean of the rising and the falling
* flip, each the midpoint of the skews of the last edge before the decision changes and the first after.

.param vcc=1.8 vdd=1.2
.param period=500p
.param skew0=9 skew1=-15 skew2=-15 hold=4n walkdown=12n walkup=0.1n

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
Vskew  skew  0     PWL(0 {skew0} {hold} {skew0} {hold+walkdown} {skew1} {hold+walkdown+walkup} {skew2})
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

* The bench script adds KLU with rshunt, and runs this deck again as it stands, on ngspice's own solver, where
* KLU finds no operating point (mismatch sample 19 at ss).
.options noinit
.tran 5p 16.5n

.control
set num_threads=1
save v(decp) v(decn) v(retp) v(retn) v(refp) v(refn) v(skew) i(Vdet)
let per = 500e-12
let early = 50e-12

* ------------------------------------------------------------------------------------------------------------
* Run 1: coarse, 4 ns at +9 ps, then falling 1 ps a cycle to -15 ps
* ------------------------------------------------------------------------------------------------------------
tran 5p 16.5n
let dec = v(decp) - v(decn)
let ret = v(retp) - v(retn)
let ref = v(refp) - v(refn)

* first late decision after the hold, then the first early one
meas tran ref_first when ref=0 rise=1 td=4n
let k = 1
let armed = 0
let found = 0
let last = floor((16.5n - ref_first) / per)
dowhile k <= last
  if found = 0
    let at = ref_first + k * per - early
    meas tran sample find dec at=$&at
    if armed = 0
      if sample > 0
        let armed = 1
      end
    else
      if sample < 0
        let found = 1
        let coarse_flip = at
      end
    end
  end
  let k = k + 1
end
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
* Run 2: 4 ns at 5.5 ps above, falling 0.3 ps a cycle to 2.5 ps below, rising back to 5.5 ps above
* ------------------------------------------------------------------------------------------------------------
let high = $coarse * 1e12 - $stageskew + 5.5
let low = high - 8
alterparam skew0 = $&high
alterparam skew1 = $&low
alterparam skew2 = $&high
alterparam walkdown = 13.5n
alterparam walkup = 13.5n
reset
tran 5p 31.5n
let dec = v(decp) - v(decn)
let ret = v(retp) - v(retn)
let ref = v(refp) - v(refn)

* falling flip on the way down, rising flip once the walk turns at 17.5 ns
meas tran ref_first when ref=0 rise=1 td=4n
let turn = floor((17.5n - ref_first) / per)
let k = 1
let armed = 0
let found = 0
let last = floor((31.5n - ref_first) / per)
dowhile k <= last
  if found < 2
    let at = ref_first + k * per - early
    meas tran sample find dec at=$&at
    if found = 0
      if armed = 0
        if sample > 0
          let armed = 1
        end
      else
        if sample < 0
          let found = 1
          let armed = 0
          let fall_flip = at
        end
      end
    else
      if k > turn
        if armed = 0
          if sample < 0
            let armed = 1
          end
        else
          if sample > 0
            let found = 2
            let rise_flip = at
          end
        end
      end
    end
  end
  let k = k + 1
end

let tedge_f1 = fall_flip - per
meas tran fall_ret1 when ret=0 rise=1 td=$&tedge_f1
let tedge_f2 = fall_ret1 - per / 2
meas tran fall_ref1 when ref=0 rise=1 td=$&tedge_f2
let tedge_f3 = fall_flip - 2 * per
meas tran fall_ret0 when ret=0 rise=1 td=$&tedge_f3
let tedge_f4 = fall_ret0 - per / 2
meas tran fall_ref0 when ref=0 rise=1 td=$&tedge_f4
let falling = (fall_ret1 - fall_ref1 + fall_ret0 - fall_ref0) / 2

let tedge_r1 = rise_flip - per
meas tran rise_ret1 when ret=0 rise=1 td=$&tedge_r1
let tedge_r2 = rise_ret1 - per / 2
meas tran rise_ref1 when ref=0 rise=1 td=$&tedge_r2
let tedge_r3 = rise_flip - 2 * per
meas tran rise_ret0 when ret=0 rise=1 td=$&tedge_r3
let tedge_r4 = rise_ret0 - per / 2
meas tran rise_ref0 when ref=0 rise=1 td=$&tedge_r4
let rising = (rise_ret1 - rise_ref1 + rise_ret0 - rise_ref0) / 2
meas tran idet avg i(Vdet) from=4n to=31n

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
