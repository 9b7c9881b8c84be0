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

* units
* tail 0.6u: 32 units within 4 mW; switches saturated at ss_cold, two fingers share the drain
XMt0   u0    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo0   to    wo0   u0   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe0   te    wb0   u0   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp0   wb0   wo0   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn0   wb0   wo0   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt1   u1    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo1   to    wo1   u1   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe1   te    wb1   u1   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp1   wb1   wo1   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn1   wb1   wo1   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt2   u2    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo2   to    wo2   u2   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe2   te    wb2   u2   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp2   wb2   wo2   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn2   wb2   wo2   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt3   u3    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo3   to    wo3   u3   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe3   te    wb3   u3   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp3   wb3   wo3   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn3   wb3   wo3   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt4   u4    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo4   to    wo4   u4   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe4   te    wb4   u4   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp4   wb4   wo4   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn4   wb4   wo4   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt5   u5    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo5   to    wo5   u5   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe5   te    wb5   u5   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp5   wb5   wo5   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn5   wb5   wo5   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt6   u6    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo6   to    wo6   u6   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe6   te    wb6   u6   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp6   wb6   wo6   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn6   wb6   wo6   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt7   u7    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo7   to    wo7   u7   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe7   te    wb7   u7   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp7   wb7   wo7   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn7   wb7   wo7   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt8   u8    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo8   to    wo8   u8   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe8   te    wb8   u8   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp8   wb8   wo8   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn8   wb8   wo8   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt9   u9    vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo9   to    wo9   u9   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe9   te    wb9   u9   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp9   wb9   wo9   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn9   wb9   wo9   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt10  u10   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo10  to    wo10  u10  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe10  te    wb10  u10  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp10  wb10  wo10  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn10  wb10  wo10  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt11  u11   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo11  to    wo11  u11  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe11  te    wb11  u11  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp11  wb11  wo11  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn11  wb11  wo11  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt12  u12   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo12  to    wo12  u12  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe12  te    wb12  u12  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp12  wb12  wo12  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn12  wb12  wo12  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt13  u13   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo13  to    wo13  u13  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe13  te    wb13  u13  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp13  wb13  wo13  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn13  wb13  wo13  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt14  u14   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo14  to    wo14  u14  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe14  te    wb14  u14  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp14  wb14  wo14  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn14  wb14  wo14  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt15  u15   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo15  to    wo15  u15  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe15  te    wb15  u15  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp15  wb15  wo15  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn15  wb15  wo15  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt16  u16   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo16  to    wo16  u16  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe16  te    wb16  u16  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp16  wb16  wo16  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn16  wb16  wo16  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt17  u17   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo17  to    wo17  u17  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe17  te    wb17  u17  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp17  wb17  wo17  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn17  wb17  wo17  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt18  u18   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo18  to    wo18  u18  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe18  te    wb18  u18  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp18  wb18  wo18  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn18  wb18  wo18  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt19  u19   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo19  to    wo19  u19  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe19  te    wb19  u19  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp19  wb19  wo19  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn19  wb19  wo19  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt20  u20   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo20  to    wo20  u20  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe20  te    wb20  u20  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp20  wb20  wo20  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn20  wb20  wo20  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt21  u21   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo21  to    wo21  u21  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe21  te    wb21  u21  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp21  wb21  wo21  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn21  wb21  wo21  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt22  u22   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo22  to    wo22  u22  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe22  te    wb22  u22  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp22  wb22  wo22  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn22  wb22  wo22  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt23  u23   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo23  to    wo23  u23  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe23  te    wb23  u23  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp23  wb23  wo23  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn23  wb23  wo23  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt24  u24   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo24  to    wo24  u24  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe24  te    wb24  u24  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp24  wb24  wo24  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn24  wb24  wo24  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt25  u25   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo25  to    wo25  u25  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe25  te    wb25  u25  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp25  wb25  wo25  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn25  wb25  wo25  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt26  u26   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo26  to    wo26  u26  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe26  te    wb26  u26  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp26  wb26  wo26  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn26  wb26  wo26  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt27  u27   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo27  to    wo27  u27  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe27  te    wb27  u27  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp27  wb27  wo27  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn27  wb27  wo27  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt28  u28   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo28  to    wo28  u28  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe28  te    wb28  u28  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp28  wb28  wo28  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn28  wb28  wo28  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt29  u29   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo29  to    wo29  u29  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe29  te    wb29  u29  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp29  wb29  wo29  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn29  wb29  wo29  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt30  u30   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo30  to    wo30  u30  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe30  te    wb30  u30  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp30  wb30  wo30  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn30  wb30  wo30  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMt31  u31   vbn   vss  vss  sg13_lv_nmos  w=0.6u  l=0.5u   ng=1
XMo31  to    wo31  u31  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMe31  te    wb31  u31  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=2
XMp31  wb31  wo31  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMn31  wb31  wo31  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

.ends interp
