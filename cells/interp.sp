* ------------------------------------------------------------------------------------------------------------
* interp.sp   5-bit current-steering phase interpolator
* ------------------------------------------------------------------------------------------------------------
* Each unit is one tail and a complementary switch pair on one gate: wo = 1 turns the NMOS on to the odd
* pair, wo = 0 the PMOS on to the even pair. Three MOS a unit need no inverter and no reference, and a side
* with no units is fully off (its switches see Vgs <= 0), which keeps feed-through of the idle tap low.
* The differential capacitors at both inputs turn the last mux stage's edges into ramps of about 1 mV/ps,
* so each pair's current takes about 1.5 Td from 10 to 90% and the 32 steps stay even. Junction areas are
* left at 0: the kit computes them from w and ng.

.subckt interp vcc vdd vss vbn ep en op on
+ wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 wo16 wo17 wo18 wo19 wo20 wo21 wo22 wo23 wo24 wo25 wo26 wo27 wo28 wo29 wo30 wo31
+ yp yn

* input ramp capacitors
XCe1  ep  en  cap_cmim  w=9u  l=9u           $ 0.12 pF each way: ramp set by the mux tail
XCe2  en  ep  cap_cmim  w=9u  l=9u           $ antiparallel keeps both inputs alike
XCo1  op  on  cap_cmim  w=9u  l=9u           $ matched to the even side
XCo2  on  op  cap_cmim  w=9u  l=9u

* loads
XRp   vcc yp  vss  rsil  w=2u  l=52u           $ 185 ohm: 300 mV at 1.9 mA and 85% steering
XRn   vcc yn  vss  rsil  w=2u  l=52u

* pairs
XQep  yn  ep  te   vss  npn13G2  Nx=1                $ Nx 1: least Cbc feed-through, 1.9 mA peak
XQen  yp  en  te   vss  npn13G2  Nx=1
XQop  yn  op  to   vss  npn13G2  Nx=1
XQon  yp  on  to   vss  npn13G2  Nx=1

* units
* tail 0.6u: 60 uA a unit keeps 32 within 4 mW; switches small to keep tail nodes light
XMt0  u0  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo0  to  wo0   u0  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe0  u0  wo0   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt1  u1  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo1  to  wo1   u1  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe1  u1  wo1   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt2  u2  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo2  to  wo2   u2  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe2  u2  wo2   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt3  u3  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo3  to  wo3   u3  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe3  u3  wo3   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt4  u4  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo4  to  wo4   u4  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe4  u4  wo4   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt5  u5  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo5  to  wo5   u5  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe5  u5  wo5   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt6  u6  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo6  to  wo6   u6  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe6  u6  wo6   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt7  u7  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo7  to  wo7   u7  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe7  u7  wo7   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt8  u8  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo8  to  wo8   u8  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe8  u8  wo8   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt9  u9  vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo9  to  wo9   u9  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe9  u9  wo9   te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt10 u10 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo10 to  wo10  u10 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe10 u10 wo10  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt11 u11 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo11 to  wo11  u11 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe11 u11 wo11  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt12 u12 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo12 to  wo12  u12 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe12 u12 wo12  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt13 u13 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo13 to  wo13  u13 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe13 u13 wo13  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt14 u14 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo14 to  wo14  u14 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe14 u14 wo14  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt15 u15 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo15 to  wo15  u15 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe15 u15 wo15  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt16 u16 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo16 to  wo16  u16 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe16 u16 wo16  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt17 u17 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo17 to  wo17  u17 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe17 u17 wo17  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt18 u18 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo18 to  wo18  u18 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe18 u18 wo18  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt19 u19 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo19 to  wo19  u19 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe19 u19 wo19  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt20 u20 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo20 to  wo20  u20 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe20 u20 wo20  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt21 u21 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo21 to  wo21  u21 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe21 u21 wo21  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt22 u22 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo22 to  wo22  u22 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe22 u22 wo22  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt23 u23 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo23 to  wo23  u23 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe23 u23 wo23  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt24 u24 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo24 to  wo24  u24 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe24 u24 wo24  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt25 u25 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo25 to  wo25  u25 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe25 u25 wo25  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt26 u26 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo26 to  wo26  u26 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe26 u26 wo26  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt27 u27 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo27 to  wo27  u27 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe27 u27 wo27  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt28 u28 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo28 to  wo28  u28 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe28 u28 wo28  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt29 u29 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo29 to  wo29  u29 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe29 u29 wo29  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt30 u30 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo30 to  wo30  u30 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe30 u30 wo30  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMt31 u31 vbn   vss vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo31 to  wo31  u31 vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMe31 u31 wo31  te  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1

.ends interp
