Cuydel interp bench: 32 weights between two taps, idle-tap feed-through
* ------------------------------------------------------------------------------------------------------------
* interp.sp   Interpolator weight sweep and idle feed-through
* ------------------------------------------------------------------------------------------------------------
* Two mux2 stages per side stand for the mux trees. Taps 0 and 2 feed the even side, 1 and -1 the odd
* side, 75 ps apart. The weight sweep holds each n_o for two cycles and measures the second edge. The
* feed-through is the output move when the idle side's tap moves from one tap before the active one to
* one after, as at a handover, at n_o = 0 and 32.

.param vcc=1.8 vdd=1.2

* supplies
Vcc    vcc   0  {vcc}
Vdd    vdd   0  {vdd}
Vmi    vcc   vcci  0
Vmm    vcc   vccm  0

* tail bias stand-in: (vcc - Vgs) over rsil, 100 uA at tt, tracking rsil as bias_gen does; bias_gen itself
* needs a supply ramp and 90 ns of settling, which the closed loop pays once
XRref  vcc   vbn   0     rsil          w=0.5u l=700u                         $ 9.4 kohm: 100 uA at tt
XMref  vbn   vbn   0     0     sg13_lv_nmos  w=1u  l=0.5u  ng=1              $ unit diode

* clocks c0..c3: taps -1, 0, 1, 2; 50 ohm sources, 40 ps edges; they start at the common mode so that the
* operating point heats both transistors of every pair alike
Vc0p  c0ps  0  pwl(0 {vcc-0.15} 100p {vcc-0.15} 120p {vcc} 140p {vcc} 350p {vcc} 390p {vcc-0.3} 600p {vcc-0.3} 640p {vcc} r=140p)
Vc0n  c0ns  0  pwl(0 {vcc-0.15} 100p {vcc-0.15} 120p {vcc-0.3} 140p {vcc-0.3} 350p {vcc-0.3} 390p {vcc} 600p {vcc} 640p {vcc-0.3} r=140p)
Rc0p  c0ps  c0p  50
Rc0n  c0ns  c0n  50
Vc1p  c1ps  0  pwl(0 {vcc-0.15} 175p {vcc-0.15} 195p {vcc} 215p {vcc} 425p {vcc} 465p {vcc-0.3} 675p {vcc-0.3} 715p {vcc} r=215p)
Vc1n  c1ns  0  pwl(0 {vcc-0.15} 175p {vcc-0.15} 195p {vcc-0.3} 215p {vcc-0.3} 425p {vcc-0.3} 465p {vcc} 675p {vcc} 715p {vcc-0.3} r=215p)
Rc1p  c1ps  c1p  50
Rc1n  c1ns  c1n  50
Vc2p  c2ps  0  pwl(0 {vcc-0.15} 250p {vcc-0.15} 270p {vcc} 290p {vcc} 500p {vcc} 540p {vcc-0.3} 750p {vcc-0.3} 790p {vcc} r=290p)
Vc2n  c2ns  0  pwl(0 {vcc-0.15} 250p {vcc-0.15} 270p {vcc-0.3} 290p {vcc-0.3} 500p {vcc-0.3} 540p {vcc} 750p {vcc} 790p {vcc-0.3} r=290p)
Rc2p  c2ps  c2p  50
Rc2n  c2ns  c2n  50
Vc3p  c3ps  0  pwl(0 {vcc-0.15} 325p {vcc-0.15} 345p {vcc} 365p {vcc} 575p {vcc} 615p {vcc-0.3} 825p {vcc-0.3} 865p {vcc} r=365p)
Vc3n  c3ns  0  pwl(0 {vcc-0.15} 325p {vcc-0.15} 345p {vcc-0.3} 365p {vcc-0.3} 575p {vcc-0.3} 615p {vcc} 825p {vcc} 865p {vcc-0.3} r=365p)
Rc3p  c3ps  c3p  50
Rc3n  c3ns  c3n  50

* selects through 1 kohm, 100 ps edges
Vsele  sele_s 0  pwl(0 0 47150p 0 47250p {vdd} 50150p {vdd} 50250p 0)
Vselo  selo_s 0  pwl(0 0 8150p 0 8250p {vdd} 11150p {vdd} 11250p 0)
Rsele  sele_s sele  1k
Rselo  selo_s selo  1k

* weights: thermometer, one unit a slot
Vw0   w0s  0  pwl(0 0 15150p 0 15250p {vdd})
Rw0   w0s  wo0  1k
Vw1   w1s  0  pwl(0 0 16150p 0 16250p {vdd})
Rw1   w1s  wo1  1k
Vw2   w2s  0  pwl(0 0 17150p 0 17250p {vdd})
Rw2   w2s  wo2  1k
Vw3   w3s  0  pwl(0 0 18150p 0 18250p {vdd})
Rw3   w3s  wo3  1k
Vw4   w4s  0  pwl(0 0 19150p 0 19250p {vdd})
Rw4   w4s  wo4  1k
Vw5   w5s  0  pwl(0 0 20150p 0 20250p {vdd})
Rw5   w5s  wo5  1k
Vw6   w6s  0  pwl(0 0 21150p 0 21250p {vdd})
Rw6   w6s  wo6  1k
Vw7   w7s  0  pwl(0 0 22150p 0 22250p {vdd})
Rw7   w7s  wo7  1k
Vw8   w8s  0  pwl(0 0 23150p 0 23250p {vdd})
Rw8   w8s  wo8  1k
Vw9   w9s  0  pwl(0 0 24150p 0 24250p {vdd})
Rw9   w9s  wo9  1k
Vw10  w10s  0  pwl(0 0 25150p 0 25250p {vdd})
Rw10  w10s  wo10  1k
Vw11  w11s  0  pwl(0 0 26150p 0 26250p {vdd})
Rw11  w11s  wo11  1k
Vw12  w12s  0  pwl(0 0 27150p 0 27250p {vdd})
Rw12  w12s  wo12  1k
Vw13  w13s  0  pwl(0 0 28150p 0 28250p {vdd})
Rw13  w13s  wo13  1k
Vw14  w14s  0  pwl(0 0 29150p 0 29250p {vdd})
Rw14  w14s  wo14  1k
Vw15  w15s  0  pwl(0 0 30150p 0 30250p {vdd})
Rw15  w15s  wo15  1k
Vw16  w16s  0  pwl(0 0 31150p 0 31250p {vdd})
Rw16  w16s  wo16  1k
Vw17  w17s  0  pwl(0 0 32150p 0 32250p {vdd})
Rw17  w17s  wo17  1k
Vw18  w18s  0  pwl(0 0 33150p 0 33250p {vdd})
Rw18  w18s  wo18  1k
Vw19  w19s  0  pwl(0 0 34150p 0 34250p {vdd})
Rw19  w19s  wo19  1k
Vw20  w20s  0  pwl(0 0 35150p 0 35250p {vdd})
Rw20  w20s  wo20  1k
Vw21  w21s  0  pwl(0 0 36150p 0 36250p {vdd})
Rw21  w21s  wo21  1k
Vw22  w22s  0  pwl(0 0 37150p 0 37250p {vdd})
Rw22  w22s  wo22  1k
Vw23  w23s  0  pwl(0 0 38150p 0 38250p {vdd})
Rw23  w23s  wo23  1k
Vw24  w24s  0  pwl(0 0 39150p 0 39250p {vdd})
Rw24  w24s  wo24  1k
Vw25  w25s  0  pwl(0 0 40150p 0 40250p {vdd})
Rw25  w25s  wo25  1k
Vw26  w26s  0  pwl(0 0 41150p 0 41250p {vdd})
Rw26  w26s  wo26  1k
Vw27  w27s  0  pwl(0 0 42150p 0 42250p {vdd})
Rw27  w27s  wo27  1k
Vw28  w28s  0  pwl(0 0 43150p 0 43250p {vdd})
Rw28  w28s  wo28  1k
Vw29  w29s  0  pwl(0 0 44150p 0 44250p {vdd})
Rw29  w29s  wo29  1k
Vw30  w30s  0  pwl(0 0 45150p 0 45250p {vdd})
Rw30  w30s  wo30  1k
Vw31  w31s  0  pwl(0 0 46150p 0 46250p {vdd})
Rw31  w31s  wo31  1k

* mux stages: the first picks the tap, the second is the low-swing stage into the interpolator
XE1   vccm vdd 0 vbn c1p c1n c3p c3n sele  e1p e1n  cml_mux2
XE2   vcc  vdd 0 vbn e1p e1n c3p c3n 0     ep  en   cml_mux2
XO1   vcc  vdd 0 vbn c2p c2n c0p c0n selo  o1p o1n  cml_mux2
XO2   vcc  vdd 0 vbn o1p o1n c0p c0n 0     op  on   cml_mux2
Cwe1p e1p 0 10f  $ wire estimate
Cwe1n e1n 0 10f  $ wire estimate
Cwo1p o1p 0 10f  $ wire estimate
Cwo1n o1n 0 10f  $ wire estimate
Cwep  ep  0 10f  $ wire estimate
Cwen  en  0 10f  $ wire estimate
Cwop  op  0 10f  $ wire estimate
Cwon  on  0 10f  $ wire estimate

* interpolator
XI    vcci vdd 0 vbn ep en op on
+ wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 wo16 wo17 wo18 wo19 wo20 wo21 wo22 wo23 wo24 wo25 wo26 wo27 wo28 wo29 wo30 wo31
+ yp yn  interp

* load: driver input stand-in
XL    vcc  0 vbn yp yn lp ln  cml_delay
Cwyp  yp  0 20f  $ wire estimate
Cwyn  yn  0 20f  $ wire estimate
Cwlp  lp  0 10f  $ wire estimate
Cwln  ln  0 10f  $ wire estimate

.tran 1p 53000p 0 2p

.control
run
let vd  = v(yp)-v(yn)
let vtap0 = v(c1p)-v(c1n)
let ve1 = v(e1p)-v(e1n)
let vee = v(ep)-v(en)

* weight sweep
let delay = vector(33)
let n = 0
while n < 33
  let tr = 195e-12 + 14000e-12 + n*1000e-12 + 500e-12
  meas tran tout when vd=0 rise=1 td=$&tr
  let delay[n] = (tout - tr)*1e12
  let n = n + 1
end
let n = 0
while n < 33
  let d = delay[n]
  echo "delay_w$&n = $&d ps"
  let n = n + 1
end
let avg = (delay[32]-delay[0])/32
let smax = 0
let smin = 1e9
let n = 0
while n < 32
  let s = delay[n+1]-delay[n]
  if s > smax
    let smax = s
  end
  if s < smin
    let smin = s
  end
  let n = n + 1
end
let ratio = smax/avg
echo "step_avg = $&avg ps"
echo "step_max = $&smax ps"
echo "step_min = $&smin ps"
echo "step_ratio = $&ratio"

* idle feed-through: idle tap moved and back, drift removed by the mean of before and after
let ta = 7695e-12
let tb = 10695e-12
let tc = 13695e-12
meas tran t0a when vd=0 rise=1 td=$&ta
meas tran t0b when vd=0 rise=1 td=$&tb
meas tran t0c when vd=0 rise=1 td=$&tc
let ft0 = ((t0b-tb)-((t0a-ta)+(t0c-tc))/2)*1e12
let ta = 46695e-12
let tb = 49695e-12
let tc = 52695e-12
meas tran t32a when vd=0 rise=1 td=$&ta
meas tran t32b when vd=0 rise=1 td=$&tb
meas tran t32c when vd=0 rise=1 td=$&tc
let ft32 = ((t32b-tb)-((t32a-ta)+(t32c-tc))/2)*1e12
echo "feedthrough_w0 = $&ft0 ps"
echo "feedthrough_w32 = $&ft32 ps"

* pair current 10-90% at n_o = 0 (output pole included)
meas tran ymax max vd from=14000p to=15000p
meas tran ymin min vd from=14000p to=15000p
let v10 = ymin + 0.1*(ymax-ymin)
let v90 = ymin + 0.9*(ymax-ymin)
let tr = 14565e-12
meas tran t10 when vd=$&v10 rise=1 td=$&tr
meas tran t90 when vd=$&v90 rise=1 td=$&tr
let trise = (t90-t10)*1e12
echo "pair_rise_1090 = $&trise ps"

* mux2 delays and currents
let tm = 6145e-12
meas tran tin  when vtap0=0 rise=1 td=$&tm
meas tran tmid when ve1=0 rise=1 td=$&tm
meas tran tlast when vee=0 rise=1 td=$&tm
let dmux = (tmid-tin)*1e12
let dlast = (tlast-tmid)*1e12
echo "mux2_delay = $&dmux ps"
echo "mux2_last_delay = $&dlast ps"
meas tran imux avg i(vmm) from=14000p to=18000p
meas tran iint avg i(vmi) from=30000p to=31000p
meas tran vsup avg v(vcc) from=14000p to=18000p
let pint = iint*vsup*1e3
let pmux = imux*vsup*1e3
echo "interp_power = $&pint mW"
echo "mux2_power = $&pmux mW"
meas tran swing pp v(yp) from=30000p to=31000p
let swmv = swing*1e3
echo "output_swing = $&swmv mV"
rusage time
.endc

.end

