* ------------------------------------------------------------------------------------------------------------
* bias_gen.sp   Bandgap-referenced tail bias with standby and ready
* ------------------------------------------------------------------------------------------------------------
* Brokaw bandgap (npn13G2, 4 x Nx=1 against 4 x Nx=8) sets vbg; the core's output PMOS drives vbg into four
* 2 kohm rsil segments, so the current is vbg/8k and every tail swing I*R_load tracks rsil. That current is
* copied through an NMOS stage that tails_on can cut, then into two diode-connected unit fingers: vbn.
* tails_on = 0: the cut stage opens, vbn is pulled to vss; the core, its output branch and the reference of
* the ready checks stay on. bias_ready needs a unit finger at vbn to beat 90% of one tail's copy (vbn within
* about 1%), the core loop in regulation with headroom, 15 ns of that, and tails_on; it falls with tails_on.
* Junction areas: as/ad left at 0, the kit computes them from w and ng. npn13G2 selft=0: at 5 uA self-heating
* is under 0.1 K, and the self-heating node kept the DC operating point from converging at ss and ff.
* PMOS on vcc run at 10 uA a finger (w=4u l=2u, or w=2u l=1u on the fast pgate line), |vgs| about 0.7 V.
.subckt bias_gen vcc vdd vss tails_on bias_ready vbn

* bandgap core
Xq1a       mirror    vbg       emit      vss   npn13G2 Nx=1 selft=0            $ 5 uA; four: vbg sigma 18 to 12 mV
Xq1b       mirror    vbg       emit      vss   npn13G2 Nx=1 selft=0            $ 5 uA
Xq1c       mirror    vbg       emit      vss   npn13G2 Nx=1 selft=0            $ 5 uA
Xq1d       mirror    vbg       emit      vss   npn13G2 Nx=1 selft=0            $ 5 uA
Xq2a       core_out  vbg       q2emit    vss   npn13G2 Nx=8 selft=0            $ 5 uA, 8x area: dVbe = VT ln 8
Xq2b       core_out  vbg       q2emit    vss   npn13G2 Nx=8 selft=0            $ 5 uA
Xq2c       core_out  vbg       q2emit    vss   npn13G2 Nx=8 selft=0            $ 5 uA
Xq2d       core_out  vbg       q2emit    vss   npn13G2 Nx=8 selft=0            $ 5 uA
Xr1        q2emit    emit      vss             rsil w=0.5u l=195u              $ 2.7 kohm: 54 mV / 20 uA
Xr2        emit      vss       vss             rsil w=0.5u l=630u              $ 8.7 kohm: vbg flat, -40 to 125 C
Xp3        mirror    mirror    vcc   vcc       sg13_lv_pmos w=8u l=2u ng=2     $ 20 uA, two unit fingers
Xp4        core_out  mirror    vcc   vcc       sg13_lv_pmos w=8u l=2u ng=2     $ matches xp3
Xcomp      core_out  vbg       cap_cmim w=20u l=20u                            $ 0.6 pF Miller, no ringing

* output branch and V-to-I
Xp5        vbg       core_out  vcc   vcc       sg13_lv_pmos w=56u l=2u ng=14   $ 135 uA at unit density
Xrvi1      vbg       vi1       vss             rsil w=1u l=290u                $ 2 kohm segment, as a load
Xrvi2      vi1       vi2       vss             rsil w=1u l=290u                $ 2 kohm segment
Xrvi3      vi2       vi3       vss             rsil w=1u l=290u                $ 2 kohm segment
Xrvi4      vi3       vss       vss             rsil w=1u l=290u                $ 2 kohm segment: 8k total

* start-up
Xs1        core_out  start     vss   vss       sg13_lv_nmos w=1u l=0.5u        $ pulls core_out low from zero state
Xs2        start     reg_ref   vss   vss       sg13_lv_nmos w=1u l=2u          $ releases once core current flows
Xs3        start     vbg       vcc   vcc       sg13_lv_pmos w=0.5u l=10u       $ weak pull-up, under 1 uA when on

* copy to NMOS reference
Xpx        nref_top  core_out  vcc   vcc       sg13_lv_pmos w=20u l=2u ng=5    $ 48 uA: 5/14 of xp5, tail 100 uA
Xnd        nref_top  nref_top  nref_src vss    sg13_lv_nmos w=2u l=2u ng=2     $ 25 uA a finger, vgs 0.8 V
Xdd        nref_src  vdd       vss   vss       sg13_lv_nmos w=4u l=0.13u       $ always-on twin of the cut switch

* cut stage and vbn
Xns        pgate     nref_top  cut_src vss     sg13_lv_nmos w=2u l=2u ng=2     $ 50 uA, matches xnd
Xcut       cut_src   tails_on  vss   vss       sg13_lv_nmos w=4u l=0.13u       $ opens the reference in standby
Xp1        pgate     pgate     vcc   vcc       sg13_lv_pmos w=10u l=1u ng=5    $ 48 uA; l=1u: small pgate for wake
Xp2        vbn       pgate     vcc   vcc       sg13_lv_pmos w=40u l=1u ng=20   $ 200 uA: 4x xp1
Xnref      vbn       vbn       vss   vss       sg13_lv_nmos w=2u l=0.5u ng=2   $ two unit tails, 100 uA each
Xoff       vbn       tails_off vss   vss       sg13_lv_nmos w=2u l=0.13u       $ pulls vbn to vss in standby

* ready comparator
Xpth       sense     pgate     vcc   vcc       sg13_lv_pmos w=18u l=1u ng=9    $ 90 uA: nine tenths of one tail copy
Xt         sense     vbn       vss   vss       sg13_lv_nmos w=1u l=0.5u        $ unit tail as the sensor
Xpus       sense     vbg       vcc   vcc       sg13_lv_pmos w=0.3u l=10u       $ not ready before the core starts
Xsc        vdd       tails_on  sense vcc       sg13_lv_pmos w=1u l=0.13u       $ holds sense at vdd in standby
Xf         vdd       sense     detect vss      sg13_lv_nmos w=1u l=0.13u       $ follower: decides at sense near 1 V
Xfs        detect    vdd       vss   vss       sg13_lv_nmos w=0.3u l=10u       $ follower sink, 4 uA

* core regulation check: core_out sits near mirror only while the loop regulates
Xka        reg       core_out  vcc   vcc       sg13_lv_pmos w=4u l=2u          $ copy of one xp5 finger, 10 uA
Xkb        reg_ref   mirror    vcc   vcc       sg13_lv_pmos w=8u l=2u ng=2     $ 20 uA: twice xka when regulating
Xkd        reg_ref   reg_ref   vss   vss       sg13_lv_nmos w=1u l=2u          $ diode for the sink
Xkc        reg       reg_ref   vss   vss       sg13_lv_nmos w=1u l=2u          $ 20 uA sink: reg low when regulating
Xkf        vdd       reg       unreg vss       sg13_lv_nmos w=1u l=0.13u       $ follower to vdd logic
Xks        unreg     vdd       vss   vss       sg13_lv_nmos w=0.3u l=10u       $ follower sink, 4 uA
Xkh        reg_hi    core_out  vcc   vcc       sg13_lv_pmos w=4u l=2u          $ second copy, for overshoot
Xkl        reg_lo    reg_ref   vss   vss       sg13_lv_nmos w=1u l=8u          $ 6 uA sink: reg_hi low on overshoot
Xkm        reg_hi    vdd       reg_lo vss      sg13_lv_nmos w=1u l=0.13u       $ cascode: xkl vds under vdd
Xkg        vdd       reg_hi    reg_ok vss      sg13_lv_nmos w=1u l=0.13u       $ follower to vdd logic
Xkt        reg_ok    vdd       vss   vss       sg13_lv_nmos w=0.3u l=10u       $ follower sink, 4 uA
Xhd        head      vbg       vcc   vcc       sg13_lv_pmos w=16u l=2u ng=4    $ off while vcc - vbg is under 0.4 V
Xhs        head_lo   vdd       vss   vss       sg13_lv_nmos w=0.3u l=10u       $ 5 uA sink against xhd, on with vdd
Xhm        head      vdd       head_lo vss     sg13_lv_nmos w=1u l=0.13u       $ cascode: xhs vds under vdd
Xhf        vdd       head      head_ok vss     sg13_lv_nmos w=1u l=0.13u       $ follower to vdd logic
Xht        head_ok   vdd       vss   vss       sg13_lv_nmos w=0.3u l=10u       $ follower sink, 4 uA
Xi2n       over      reg_ok    over_mid vss    sg13_lv_nmos w=2u l=0.13u       $ nand2: over high on overshoot
Xi2m       over_mid  head_ok   vss   vss       sg13_lv_nmos w=2u l=0.13u       $ nand2, or when headroom is short
Xi2p       over      reg_ok    vdd   vdd       sg13_lv_pmos w=2u l=0.13u       $ nand2
Xi2q       over      head_ok   vdd   vdd       sg13_lv_pmos w=2u l=0.13u       $ nand2

* logic on vdd
Xi0n       tails_off tails_on  vss   vss       sg13_lv_nmos w=1u l=0.13u       $ input inverter
Xi0p       tails_off tails_on  vdd   vdd       sg13_lv_pmos w=2u l=0.13u       $ input inverter
Xnra       ok_raw    detect    vss   vss       sg13_lv_nmos w=1u l=0.13u       $ nor4: all checks pass
Xnrb       ok_raw    unreg     vss   vss       sg13_lv_nmos w=1u l=0.13u       $ nor4
Xnrc       ok_raw    over      vss   vss       sg13_lv_nmos w=1u l=0.13u       $ nor4
Xnrg       ok_raw    tails_off vss   vss       sg13_lv_nmos w=1u l=0.13u       $ nor4: standby resets the filter
Xnrd       nor_a     detect    vdd   vdd       sg13_lv_pmos w=8u l=0.13u       $ nor4 series pull-up
Xnre       nor_b     unreg     nor_a vdd       sg13_lv_pmos w=8u l=0.13u       $ nor4 series pull-up
Xnrh       nor_d     tails_off nor_b vdd       sg13_lv_pmos w=8u l=0.13u       $ nor4 series pull-up
Xnrf       ok_raw    over      nor_d vdd       sg13_lv_pmos w=8u l=0.13u       $ nor4 series pull-up

* rising-edge filter: the checks can race for a few ns while the supplies ramp
Xfp        wait      ok_raw    vdd   vdd       sg13_lv_pmos w=1u l=0.13u       $ resets wait at once
Xfn        wait      ok_raw    vss   vss       sg13_lv_nmos w=0.3u l=3u        $ slow discharge, about 15 ns
Xfc        wait      vdd       cap_cmim w=10u l=10u                            $ 150 fF to vdd: starts not ready
Xi3n       wait_b    wait      vss   vss       sg13_lv_nmos w=1u l=0.13u       $ inverter
Xi3p       wait_b    wait      vdd   vdd       sg13_lv_pmos w=2u l=0.13u       $ inverter
Xi4n       not_ok    wait_b    vss   vss       sg13_lv_nmos w=1u l=0.13u       $ inverter
Xi4p       not_ok    wait_b    vdd   vdd       sg13_lv_pmos w=2u l=0.13u       $ inverter
Xo1        bias_ready not_ok   vss   vss       sg13_lv_nmos w=1u l=0.13u       $ nor2: ready only with tails on
Xo2        bias_ready tails_off vss  vss       sg13_lv_nmos w=1u l=0.13u       $ nor2: falls at once with tails_on
Xo3        nor_c     not_ok    vdd   vdd       sg13_lv_pmos w=4u l=0.13u       $ nor2 series pull-up
Xo4        bias_ready tails_off nor_c vdd      sg13_lv_pmos w=4u l=0.13u       $ nor2 series pull-up
.ends bias_gen
