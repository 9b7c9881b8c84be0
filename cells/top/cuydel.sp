* ------------------------------------------------------------------------------------------------------------
* cuydel.sp   Analog top of the deskew DLL, logic ports out
* ------------------------------------------------------------------------------------------------------------
.subckt cuydel vcc vdd vss ckinp ckinn ckretp ckretn ckoutp ckoutn tails_on bias_ready div_rst clk_upd dec
+ sel_e0 sel_e1 sel_e2 sel_o0 sel_o1 sel_o2 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 wo16 wo17 wo18 wo19 wo20 wo21 wo22 wo23 wo24 wo25 wo26 wo27 wo28 wo29 wo30 wo31

* bias
Xbias      vcc vdd vss tails_on bias_ready vbn                        bias_gen

* forward path
Xibuf      vcc vss vbn ckinp ckinn inp inn                            cml_buf
Xline      vcc vss vbn inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n
+                                                                     coarse_line
Xmuxe      vcc vdd vss vbn t0p t0n t2p t2n t4p t4n t6p t6n t8p t8n t10p t10n t12p t12n t14p t14n
+          sel_e0 sel_e1 sel_e2 evenp evenn                           mux8
Xmuxo      vcc vdd vss vbn t1p t1n t3p t3n t5p t5n t7p t7n t9p t9n t11p t11n t13p t13n t15p t15n
+          sel_o0 sel_o1 sel_o2 oddp oddn                             mux8
Xinterp    vcc vdd vss vbn evenp evenn oddp oddn wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15 wo16 wo17 wo18 wo19 wo20 wo21 wo22 wo23 wo24 wo25 wo26 wo27 wo28 wo29 wo30 wo31
+          yp yn                                                      interp
Xdriver    vcc vss vbn yp yn ckoutp ckoutn                            cml_driver

* detector at the pins
Xdet       vcc vss vbn ckinp ckinn ckretp ckretn decp decn            detector
Xdummy     vcc vss vbn ckretp ckretn dummyp dummyn                    cml_buf
Xdecconv   vcc vdd vss vbn decp decn dec                              cml2cmos

* update clock
Xdiv       vcc vdd vss vbn inp inn div_rst clk_upd                    div16
.ends
