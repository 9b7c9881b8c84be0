* ------------------------------------------------------------------------------------------------------------
* standby_top.inc   Analog top with held codes, its loads and a probe tail
* ------------------------------------------------------------------------------------------------------------

* logic pins behind standard-cell output resistance: P = 240
Rdivrst    div_rst   0         1k
Rsel_e0    sel_e0    0         1k
Rsel_e1    sel_e1    0         1k
Rsel_e2    sel_e2    vdd       1k
Rsel_o0    sel_o0    vdd       1k
Rsel_o1    sel_o1    vdd       1k
Rsel_o2    sel_o2    0         1k
Rwo0       wo0       vdd       1k
Rwo1       wo1       vdd       1k
Rwo2       wo2       vdd       1k
Rwo3       wo3       vdd       1k
Rwo4       wo4       vdd       1k
Rwo5       wo5       vdd       1k
Rwo6       wo6       vdd       1k
Rwo7       wo7       vdd       1k
Rwo8       wo8       vdd       1k
Rwo9       wo9       vdd       1k
Rwo10      wo10      vdd       1k
Rwo11      wo11      vdd       1k
Rwo12      wo12      vdd       1k
Rwo13      wo13      vdd       1k
Rwo14      wo14      vdd       1k
Rwo15      wo15      vdd       1k
Rwo16      wo16      0         1k
Rwo17      wo17      0         1k
Rwo18      wo18      0         1k
Rwo19      wo19      0         1k
Rwo20      wo20      0         1k
Rwo21      wo21      0         1k
Rwo22      wo22      0         1k
Rwo23      wo23      0         1k
Rwo24      wo24      0         1k
Rwo25      wo25      0         1k
Rwo26      wo26      0         1k
Rwo27      wo27      0         1k
Rwo28      wo28      0         1k
Rwo29      wo29      0         1k
Rwo30      wo30      0         1k
Rwo31      wo31      0         1k

* device under test
Xdut       vcc vdd 0 ckinp ckinn ckretp ckretn ckoutp ckoutn tails_on bias_ready div_rst clk_upd dec
+          sel_e0 sel_e1 sel_e2 sel_o0 sel_o1 sel_o2 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 wo8 wo9 wo10 wo11 wo12
+          wo13 wo14 wo15 wo16 wo17 wo18 wo19 wo20 wo21 wo22 wo23 wo24 wo25 wo26 wo27 wo28 wo29 wo30 wo31 cuydel
Cready     bias_ready 0        5f                                   $ wire and one flop input
Cclkupd    clk_upd   0         5f                                   $ wire and the clock gate's latch
Cdec       dec       0         5f                                   $ wire and one flop input

* two spine sections as the driver's load; the second returns to the detector's pins
Xspbias    vcc_sp    0         vbn_sp    cm_sp                      spine_bias
Xseg       ckoutp    ckoutn    segp      segn      cm_sp     0      spine_seg
Xrep       vcc_sp    0         vbn_sp    segp      segn      repp   repn      spine_rep
Xnext      repp      repn      ckretp    ckretn    cm_sp     0      spine_seg

* probe tail on vbn under half a CML pair, as in the bias bench
Vpb        vcc       probe_b   0.15                                 $ CML common mode
Xqprobe    vcc       probe_b   probe_d   0     npn13G2 Nx=1 selft=0
Xprobe     probe_d   xdut.vbn  probe_s   0     sg13_lv_nmos w=1u l=0.5u ng=1
Vprobe     probe_s   0         0                                    $ probe tail current
