* ------------------------------------------------------------------------------------------------------------
* interp.sp   5-bit current-steering phase interpolator
* ------------------------------------------------------------------------------------------------------------
* npn13G2 selft=0: self-heating is off, because with it the whole loop's operating point fails (NaN in the
* thermal node); no HBT here dissipates over 2 mW.
* Each unit is a tail and an NMOS switch pair, the even switch driven by a minimum inverter from wo.
* Five MOS a unit: a shared tail split by the switches would set each unit by switch Vth mismatch, and
* steering without the inverter (PMOS to the even pair) loads one tail node with every unit node. Both
* switches stay saturated, so each tail node sees only switch drains, and a side with no units is fully
* off. The differential capacitors at both inputs turn the last mux stage's edges into ramps of about
* 1 mV/ps, so each pair's current takes about 2 Td from 10 to 90% and the 32 steps stay even. Junction
* areas are left at 0: the kit computes them from w and ng.

.subckt interp_unit vdd vss vbn wo te to share=1

* tail 0.6u a share: 32 shares within 4 mW; switches scale with the tail, saturated at ss_cold
XMt    u    vbn  vss  vss  sg13_lv_nmos  w={0.6e-6*share}  l=0.5u   ng=1
XMo    to   wo   u    vss  sg13_lv_nmos  w={1e-6*share}   l=0.13u  ng=2
XMe    te   wb   u    vss  sg13_lv_nmos  w={1e-6*share}   l=0.13u  ng=2
XMp    wb   wo   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn    wb   wo   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

.ends interp_unit

.subckt interp vcc vdd vss vbn ep en op on
+ wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15
+ wo16 wo17 wo18 wo19 wo20 wo21 wo22 wo23 wo24 wo25 wo26 wo27 wo28 wo29 wo30 wo31
+ yp yn

* input ramp capacitors
XCe1   ep   en   cap_cmim  w=9u  l=9u    $ 0.12 pF each way: ramp set by the mux tail
XCe2   en   ep   cap_cmim  w=9u  l=9u    $ antiparallel keeps both inputs alike
XCo1   op   on   cap_cmim  w=9u  l=9u    $ matched to the even side
XCo2   on   op   cap_cmim  w=9u  l=9u

* loads
XRp    vcc  yp   vss  rsil  w=2u  l=58u    $ 210 ohm: 280 mV at mid weight at tt, under 350 mV at ff
XRn    vcc  yn   vss  rsil  w=2u  l=58u

* pairs
XQep   yn   ep   te   vss  npn13G2  Nx=3 selft=0       $ Nx 3: far from high injection at 1.7 mA, weight-independent delay
XQen   yp   en   te   vss  npn13G2  Nx=3 selft=0
XQop   yn   op   to   vss  npn13G2  Nx=3 selft=0
XQon   yp   on   to   vss  npn13G2  Nx=3 selft=0

* keep-alive
* A side with no unit left its emitters floating: the pair charged them at every edge of its idle tap, a
* feed-through that took about 6 ns to die out at ss. A thirty-second of a unit keeps both sides biased. It
* is kept this small because at a boundary the empty side's select moves two taps later, and the keep-alive
* current moves with it into the boundary step.
XMke   te   vbn  vss  vss  sg13_lv_nmos  w=0.15u l=4u  ng=1
XMko   to   vbn  vss  vss  sg13_lv_nmos  w=0.15u l=4u  ng=1

* units
* The shares are graded against the interpolation law measured at ss, a compromise of 2.0 and 1.6 GHz: with
* equal units the steps ran from 0.53 to 1.37 times the mean at 2.0 GHz. They are symmetric, so the same
* grading serves the reversed weights of odd intervals.
Xunit0   vdd  vss  vbn  wo0   te  to  interp_unit  share=1.16
Xunit1   vdd  vss  vbn  wo1   te  to  interp_unit  share=1.33
Xunit2   vdd  vss  vbn  wo2   te  to  interp_unit  share=1.22
Xunit3   vdd  vss  vbn  wo3   te  to  interp_unit  share=1.13
Xunit4   vdd  vss  vbn  wo4   te  to  interp_unit  share=1.07
Xunit5   vdd  vss  vbn  wo5   te  to  interp_unit  share=1.02
Xunit6   vdd  vss  vbn  wo6   te  to  interp_unit  share=0.98
Xunit7   vdd  vss  vbn  wo7   te  to  interp_unit  share=0.95
Xunit8   vdd  vss  vbn  wo8   te  to  interp_unit  share=0.93
Xunit9   vdd  vss  vbn  wo9   te  to  interp_unit  share=0.91
Xunit10  vdd  vss  vbn  wo10  te  to  interp_unit  share=0.90
Xunit11  vdd  vss  vbn  wo11  te  to  interp_unit  share=0.89
Xunit12  vdd  vss  vbn  wo12  te  to  interp_unit  share=0.88
Xunit13  vdd  vss  vbn  wo13  te  to  interp_unit  share=0.88
Xunit14  vdd  vss  vbn  wo14  te  to  interp_unit  share=0.88
Xunit15  vdd  vss  vbn  wo15  te  to  interp_unit  share=0.88
Xunit16  vdd  vss  vbn  wo16  te  to  interp_unit  share=0.88
Xunit17  vdd  vss  vbn  wo17  te  to  interp_unit  share=0.88
Xunit18  vdd  vss  vbn  wo18  te  to  interp_unit  share=0.88
Xunit19  vdd  vss  vbn  wo19  te  to  interp_unit  share=0.88
Xunit20  vdd  vss  vbn  wo20  te  to  interp_unit  share=0.89
Xunit21  vdd  vss  vbn  wo21  te  to  interp_unit  share=0.90
Xunit22  vdd  vss  vbn  wo22  te  to  interp_unit  share=0.91
Xunit23  vdd  vss  vbn  wo23  te  to  interp_unit  share=0.93
Xunit24  vdd  vss  vbn  wo24  te  to  interp_unit  share=0.95
Xunit25  vdd  vss  vbn  wo25  te  to  interp_unit  share=0.98
Xunit26  vdd  vss  vbn  wo26  te  to  interp_unit  share=1.02
Xunit27  vdd  vss  vbn  wo27  te  to  interp_unit  share=1.07
Xunit28  vdd  vss  vbn  wo28  te  to  interp_unit  share=1.13
Xunit29  vdd  vss  vbn  wo29  te  to  interp_unit  share=1.22
Xunit30  vdd  vss  vbn  wo30  te  to  interp_unit  share=1.33
Xunit31  vdd  vss  vbn  wo31  te  to  interp_unit  share=1.16

.ends interp
