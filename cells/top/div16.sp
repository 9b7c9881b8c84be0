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

* counter
* The clear sets the count to 4, so clk_upd rises four input cycles after the release rather than eight, which
* shortens the stretched update period.
Xcount  vcc vdd vss vbn ckp ckn clr q4p q4n                  cml_counter

* update clock
Xout    vcc vdd vss vbn q4p q4n clk_upd                      cml2cmos
.ends div16
