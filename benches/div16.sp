div16 clear bench: clk_upd through a div_rst clear
* ------------------------------------------------------------------------------------------------------------
* div16.sp   Update clock keeps running through a divider clear
* ------------------------------------------------------------------------------------------------------------
* Supplies ramp up from zero, so the divider starts from power-up with no preset node. div_rst rises 0.6 ns
* after a falling edge of clk_upd, as the logic launches it (at tt half an input cycle off the clock edges),
* and stays high for two update periods (32 input cycles). Figures: clk_upd rising edges before, during and
* after div_rst; the shortest high and low times; missing_edges, the count of update intervals outside 0.45
* to 1.5 nominal periods, with the one interval that holds the clear left out and printed as
* rephase_interval_ns, and one more where the clock stops for good; power_mw of the whole deck.

.param vcc=1.8 vdd=1.2
.param fin=2.0e9 per={1/fin}
.param treq=12n thold={2*16*per} tlaunch=0.6n
.include $ROOT/cells/top/div16.sp

* ------------------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------------------
Vcc    vcc   0     pwl(0 0 2n {vcc})
Vdd    vdd   0     pwl(0 0 2n {vdd})

* tail bias stand-in: (vcc - Vgs) over rsil, 100 uA at tt, tracking rsil as bias_gen does
XRref  vcc   vbn   0     rsil          w=0.5u l=700u                           $ 9.4 kohm: 100 uA at tt
XMref  vbn   vbn   0     0     sg13_lv_nmos  w=1u  l=0.5u  ng=1                $ unit diode

* ------------------------------------------------------------------------------------------------------------
* Input clock: CML levels on vcc, 40 ps edges, 50 ohm
* ------------------------------------------------------------------------------------------------------------
Vckp   ckps  vcc   pulse(0 -0.3 {0.25*per} 40p 40p {0.5*per-40p} {per})
Vckn   ckns  vcc   pulse(-0.3 0 {0.25*per} 40p 40p {0.5*per-40p} {per})
Rckp   ckps  ckp   50
Rckn   ckns  ckn   50

* ------------------------------------------------------------------------------------------------------------
* div_rst: the logic's launch flop on clk_upd's falling edge, a standard-cell output stand-in
* ------------------------------------------------------------------------------------------------------------
Vreq   req   0     pwl(0 0 {treq} 0 {treq+100p} {vdd} {treq+thold} {vdd} {treq+thold+100p} 0)
Aadc   [clk_upd req] [clkd reqd]  tolog
Ainv   clkd  clkn  invert
Aflop  reqd  clkn  null  null  launch  launchb  flop
Adac   [launch] [rsts]  tocmos
Rrst   rsts  div_rst 1k
.model tolog  adc_bridge(in_low=0.4 in_high=0.8 rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model flop   d_dff(clk_delay={tlaunch} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model tocmos dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------------------------------------
* Divider and its load: a standard-cell input
* ------------------------------------------------------------------------------------------------------------
Xdiv   vcc vdd 0 vbn ckp ckn div_rst clk_upd    div16
Cload  clk_upd 0   5f
XMlp   clkb  clk_upd vdd vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
XMln   clkb  clk_upd 0   0    sg13_lv_nmos  w=0.5u l=0.13u ng=1

* timing carriers for the analysis below
Vtper  tper  0     {16*per}

.options klu
.save v(clk_upd) v(div_rst) v(vdd) v(vcc) v(tper) i(Vcc) i(Vdd)
.tran 10p {treq+thold+40*per}

.control
set num_threads=1
run

* ------------------------------------------------------------------------------------------------------------
* Edge analysis
* ------------------------------------------------------------------------------------------------------------
let vth = 0.5*v(vdd)[length(v(vdd))-1]
let tper = v(tper)[0]
let tstart = 0.5*tper
meas tran trise when v(div_rst)=$&vth rise=1

* div_rst falls on a clk_upd edge, so a clock that stops holds it high: the clear then lasts to the end
let tend = time[length(time)-1]
let r = v(div_rst) - vth
let nr = length(r)
let sr = r gt 0
let dr = sr[1,nr-1] - sr[0,nr-2]
let down = (abs(dr) - dr)/2
let nfall = floor(mean(down)*length(down) + 0.5)
let tdrop = tend
if nfall > 0
  meas tran tfall when v(div_rst)=$&vth fall=1
  let tdrop = tfall
end
let before = 0
let during = 0
let after = 0
let high_min = 1
let low_min = 1
let missing = 0
let rephase = 0

* rising crossings, counted first so that every measure below finds its edge
let x = v(clk_upd) - vth
let npt = length(x)
let sx = x gt 0
let dx = sx[1,npt-1] - sx[0,npt-2]
let up = (dx + abs(dx))/2
let nrise = floor(mean(up)*length(up) + 0.5)

let tlast = 0
let k = 1
dowhile k <= nrise
  meas tran tr when v(clk_upd)=$&vth rise=$&k
  let tlast = tr
  let tr_ns = tr*1e9
  echo "clk_upd rises at $&tr_ns ns"
  if tr > tstart
    if tr < trise
      let before = before + 1
    else
      if tr < tdrop
        let during = during + 1
      else
        let after = after + 1
      end
    end
  end
  if k < nrise
    let kn = k + 1
    meas tran tn when v(clk_upd)=$&vth rise=$&kn
    meas tran tf when v(clk_upd)=$&vth fall=1 from=$&tr
    if tr > tstart
      if tf - tr < high_min
        let high_min = tf - tr
      end
      if tn - tf < low_min
        let low_min = tn - tf
      end
      let gap = tn - tr
      let holds_clear = 0
      if tr < trise
        if tn > trise
          let rephase = gap
          let holds_clear = 1
        end
      end
      if holds_clear = 0
        if gap > 1.5*tper
          let missing = missing + 1
        end
        if gap < 0.45*tper
          let missing = missing + 1
        end
      end
    end
  end
  let k = k + 1
end

* a clock that stops misses every edge after its last one
if tend - tlast > 1.5*tper
  let missing = missing + 1
  let tlast_ns = tlast*1e9
  echo "clk_upd stops after $&tlast_ns ns"
end

let high_min_ns = high_min*1e9
let low_min_ns = low_min*1e9
let rephase_interval_ns = rephase*1e9
meas tran ivcc avg i(Vcc) from=10n
meas tran ivdd avg i(Vdd) from=10n
let power_mw = -(ivcc*v(vcc)[length(v(vcc))-1] + ivdd*v(vdd)[length(v(vdd))-1])*1e3
echo "edges_before = $&before"
echo "edges_during = $&during"
echo "edges_after = $&after"
echo "high_min_ns = $&high_min_ns"
echo "low_min_ns = $&low_min_ns"
echo "rephase_interval_ns = $&rephase_interval_ns"
echo "missing_edges = $&missing"
echo "power_mw = $&power_mw"
rusage time
.endc
.end
