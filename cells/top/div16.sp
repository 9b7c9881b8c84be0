* ------------------------------------------------------------------------------------------------------------
* div16.sp   Divide-by-16 update clock with edge-triggered clear
* ------------------------------------------------------------------------------------------------------------
* clk_upd is CMOS at the input rate over 16. A rising edge of div_rst holds the counter at 4 for two input
* cycles, so clk_upd keeps running: launched on clk_upd's falling edge, the clear only stretches one low phase
* by a few input cycles. Holding div_rst high has no further effect.

.subckt div16 vcc vdd vss vbn ckp ckn div_rst clk_upd

* clear
Xone    vcc vdd vss vbn ckp ckn div_rst pulsep pulsen        div_clear
Xclr    vcc vdd vss vbn pulsep pulsen clr                    cml2cmos

* counter, counting up: bits q1p, q2p, q3n, q4p; each stage toggles as the bit before it falls
* The clear sets every qp low, which is count 4 with the third bit taken from q3n: clk_upd then rises four
* input cycles after the release rather than eight, which shortens the stretched update period.
Xd1     vcc vdd vss vbn ckp ckn clr q1p q1n                  cml_div2  units=4
Xd2     vcc vdd vss vbn q1n q1p clr q2p q2n                  cml_div2  units=2
Xd3     vcc vdd vss vbn q2n q2p clr q3p q3n                  cml_div2  units=1
Xd4     vcc vdd vss vbn q3p q3n clr q4p q4n                  cml_div2  units=1

* update clock
Xout    vcc vdd vss vbn q4p q4n clk_upd                      cml2cmos
.ends div16
