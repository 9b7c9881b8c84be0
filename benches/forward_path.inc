* ------------------------------------------------------------------------------------------------------------
* forward_path.inc   Forward path with its clock, bias and spine load
* ------------------------------------------------------------------------------------------------------------
* Included by the line and handover benches, which set period, warm and hold and include their code sources.

* supplies
Vvcc       vcc       0  {vcc}
Vvdd       vdd       0  {vdd}
Vspine     vcc_sp    0  {vcc}

* tail bias stand-in: (vcc - Vgs) over rsil, 100 uA at tt, tracking rsil as bias_gen does; bias_gen itself
* needs a supply ramp and 90 ns of settling, which the closed loop pays once
XRref      vcc       vbn  0  rsil          w=0.5u l=700u               $ 9.4 kohm: 100 uA at tt
XMref      vbn       vbn  0  0  sg13_lv_nmos  w=1u  l=0.5u  ng=1       $ unit diode

* clock from the PLL: CML levels behind 50 ohm, 30 ps edges
Vckp       srcp      0  pulse({vcc} {vcc-0.3} 0 30p 30p {period/2-30p} {period})
Vckn       srcn      0  pulse({vcc-0.3} {vcc} 0 30p 30p {period/2-30p} {period})
Rsrcp      srcp      ckinp  50
Rsrcn      srcn      ckinn  50

* forward path
Xibuf      vcc 0 vbn ckinp ckinn inp inn                             cml_buf
Xline      vcc 0 vbn inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n
+          t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n  coarse_line
Xmuxe      vcc vdd 0 vbn t0p t0n t2p t2n t4p t4n t6p t6n t8p t8n t10p t10n t12p t12n t14p t14n
+          sel_e0 sel_e1 sel_e2 evenp evenn                          mux8
Xmuxo      vcc vdd 0 vbn t1p t1n t3p t3n t5p t5n t7p t7n t9p t9n t11p t11n t13p t13n t15p t15n
+          sel_o0 sel_o1 sel_o2 oddp oddn                            mux8
Xinterp    vcc vdd 0 vbn evenp evenn oddp oddn
+          wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12 wo13 wo14 wo15
+          wo16 wo17 wo18 wo19 wo20 wo21 wo22 wo23 wo24 wo25 wo26 wo27 wo28 wo29 wo30 wo31
+          yp yn                                                     interp
Xdriver    vcc 0 vbn yp yn outp outn                                 cml_driver

* first spine segment and repeater as the driver's load
Xspbias    vcc_sp 0 vbn_sp cm_sp                                     spine_bias
Xseg       outp outn segp segn cm_sp 0                               spine_seg
Xrep       vcc_sp 0 vbn_sp segp segn repp repn                       spine_rep
Xnext      repp repn nextp nextn cm_sp 0                             spine_seg
