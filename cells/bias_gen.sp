* ------------------------------------------------------------------------------------------------------------
* bias_gen.sp   Bandgap-referenced tail bias with standby and ready
* ------------------------------------------------------------------------------------------------------------
* Brokaw core at 80 uA a side on a 4 kohm V-to-I load: with 8 kohm the vbg node's pole sat near the core
* loop's crossover and vbg rang for 20 ns at ff. The start-up device is weaker than the core's own correction,
* so the core regulates before it is released. A hard pull to vss saturated Q2 and stopped the ff run.
* The tail copy is cut in standby (tails_on = 0) with the core, its output branch and the ready reference on.
* A boost charges the 3.7 pF of tail gates until a unit sensor reaches 80% of its copy. bias_ready then needs
* the sensor at 90%, the core in regulation with headroom, and a filter whose current is a copy of the
* reference, about 8 ns at tt, which covers the last 0.5% of vbn's settling.
* Junction areas are left to the kit, which computes them from w and ng. Every npn13G2 has selft=0.
.subckt bias_gen vcc vdd vss tails_on bias_ready vbn

* bandgap core
Xq1a       mirror    vbg       emit      vss   npn13G2 Nx=1 selft=0            $ 20 uA; four: vbg sigma 18 to 12 mV
Xq1b       mirror    vbg       emit      vss   npn13G2 Nx=1 selft=0            $ 20 uA
Xq1c       mirror    vbg       emit      vss   npn13G2 Nx=1 selft=0            $ 20 uA
Xq1d       mirror    vbg       emit      vss   npn13G2 Nx=1 selft=0            $ 20 uA
Xq2a       core_out  vbg       q2emit    vss   npn13G2 Nx=8 selft=0            $ 20 uA, 8x area: dVbe = VT ln 8
Xq2b       core_out  vbg       q2emit    vss   npn13G2 Nx=8 selft=0            $ 20 uA
Xq2c       core_out  vbg       q2emit    vss   npn13G2 Nx=8 selft=0            $ 20 uA
Xq2d       core_out  vbg       q2emit    vss   npn13G2 Nx=8 selft=0            $ 20 uA
Xr1a       q2emit    emit      vss             rsil w=0.5u l=195u              $ 2.7 kohm, four in parallel: 54 mV / 80 uA
Xr1b       q2emit    emit      vss             rsil w=0.5u l=195u              $ quads keep the ratio of note 6.1
Xr1c       q2emit    emit      vss             rsil w=0.5u l=195u              $ 2.7 kohm
Xr1d       q2emit    emit      vss             rsil w=0.5u l=195u              $ 2.7 kohm
Xr2a       emit      vss       vss             rsil w=0.5u l=630u              $ 8.7 kohm, four in parallel: vbg flat
Xr2b       emit      vss       vss             rsil w=0.5u l=630u              $ 8.7 kohm
Xr2c       emit      vss       vss             rsil w=0.5u l=630u              $ 8.7 kohm
Xr2d       emit      vss       vss             rsil w=0.5u l=630u              $ 8.7 kohm
Xp3        mirror    mirror    vcc   vcc       sg13_lv_pmos w=16u l=1u ng=8    $ 80 uA, eight unit fingers
Xp4        core_out  mirror    vcc   vcc       sg13_lv_pmos w=16u l=1u ng=8    $ matches xp3
Xcomp      core_out  comp_z    cap_cmim w=18.3u l=18.3u                        $ 0.5 pF Miller: settles without ringing at ff
Xrz        comp_z    vbg       vss             rsil w=1u l=143u                $ 1 kohm: nulling zero, about 1/gm of xp5

* output branch and V-to-I
Xp5        vbg       core_out  vcc   vcc       sg13_lv_pmos w=56u l=1u ng=28   $ 270 uA at unit density
Xrvi1      vbg       vi1       vss             rsil w=2u l=290u                $ 1 kohm segment, the tail load's width
Xrvi2      vi1       vi2       vss             rsil w=2u l=290u                $ 1 kohm segment
Xrvi3      vi2       vi3       vss             rsil w=2u l=290u                $ 1 kohm segment
Xrvi4      vi3       vss       vss             rsil w=2u l=290u                $ 1 kohm segment: 4k total, a low vbg node

* start-up
Xs1        core_out  start_b   vss   vcc       sg13_lv_pmos w=2u l=1u          $ weaker than the core loop, so the core regulates before release
Xsp        start_b   mirror    vcc   vcc       sg13_lv_pmos w=8u l=1u ng=4     $ half of xp3: 40 uA when regulating
Xsn        start_b   vdd       vss   vss       sg13_lv_nmos w=0.5u l=10u       $ released well before the core current settles

* copy to NMOS reference
Xpx        nref_top  core_out  vcc   vcc       sg13_lv_pmos w=10u l=1u ng=5    $ 48 uA: 5/28 of xp5, tail 100 uA
Xnd        nref_top  nref_top  nref_src vss    sg13_lv_nmos w=2u l=2u ng=2     $ 25 uA a finger, vgs 0.8 V
Xdd        nref_src  vdd       vss   vss       sg13_lv_nmos w=4u l=0.13u       $ always-on twin of the cut switch

* cut stage and vbn
Xns        pgate     nref_top  cut_src vss     sg13_lv_nmos w=2u l=2u ng=2     $ 50 uA, matches xnd
Xcut       cut_src   tails_on  vss   vss       sg13_lv_nmos w=4u l=0.13u       $ opens the reference in standby
Xp1        pgate     pgate     vcc   vcc       sg13_lv_pmos w=5u l=0.5u ng=5   $ 48 uA; l=0.5u: small pgate for wake
Xp2        vbn       pgate     vcc   vcc       sg13_lv_pmos w=40u l=0.5u ng=40 $ 400 uA: 8x xp1
Xnref      vbn       vbn       vss   vss       sg13_lv_nmos w=4u l=0.5u ng=4   $ four unit tails: gm settles 3.7 pF fast
Xoff       vbn       tails_off vss   vss       sg13_lv_nmos w=2u l=0.13u       $ pulls vbn to vss in standby

* vbn boost: charges the 3.7 pF of tail gates while the ready sensor still reads low
Xbth       bsense    pgate     vcc   vcc       sg13_lv_pmos w=8u l=0.5u ng=8   $ 77 uA: eight tenths of one tail copy
Xbu        bsense    vbn       vss   vss       sg13_lv_nmos w=1u l=0.5u        $ unit tail as the sensor
Xbs        boost_g   bsense    boost_s vss     sg13_lv_nmos w=1u l=0.5u        $ on while bsense is high
Xbt        boost_s   tails_on  vss   vss       sg13_lv_nmos w=2u l=0.13u       $ off in standby
Xbd        boost_g   boost_g   vcc   vcc       sg13_lv_pmos w=2u l=0.5u ng=2   $ mirror diode
Xbp        vbn       boost_g   vcc   vcc       sg13_lv_pmos w=16u l=0.5u ng=16 $ 8x: about 0.6 mA into vbn
Xbk        boost_g   bsense    vcc   vcc       sg13_lv_pmos w=1u l=0.5u        $ snaps xbp off once bsense falls

* ready comparator
Xpth       sense     pgate     vcc   vcc       sg13_lv_pmos w=9u l=0.5u ng=9   $ 90 uA: nine tenths of one tail copy
Xt         sense     vbn       vss   vss       sg13_lv_nmos w=1u l=0.5u        $ unit tail as the sensor
Xpus       sense     vbg       vcc   vcc       sg13_lv_pmos w=0.3u l=10u       $ not ready before the core starts or in standby
Xf         vdd       sense     detect vss      sg13_lv_nmos w=1u l=0.13u       $ follower: decides at sense near 1 V
Xfs        detect    vdd       vss   vss       sg13_lv_nmos w=0.3u l=10u       $ follower sink, 4 uA

* core regulation check: core_out sits near mirror only while the loop regulates
Xka        reg       core_out  vcc   vcc       sg13_lv_pmos w=2u l=1u          $ copy of one xp5 finger, 10 uA
Xkb        reg_ref   mirror    vcc   vcc       sg13_lv_pmos w=4u l=1u ng=2     $ 20 uA, a quarter of xp3: twice xka
Xkd        reg_ref   reg_ref   vss   vss       sg13_lv_nmos w=1u l=2u          $ diode for the sink
Xkc        reg       reg_ref   vss   vss       sg13_lv_nmos w=1u l=2u          $ 20 uA sink: reg low when regulating
Xkf        vdd       reg       unreg vss       sg13_lv_nmos w=1u l=0.13u       $ follower to vdd logic
Xks        unreg     vdd       vss   vss       sg13_lv_nmos w=0.3u l=10u       $ follower sink, 4 uA
Xkh        reg_hi    core_out  vcc   vcc       sg13_lv_pmos w=2u l=1u          $ second copy, for overshoot
Xkl        reg_lo    reg_ref   vss   vss       sg13_lv_nmos w=1u l=8u          $ 6 uA sink: reg_hi low on overshoot
Xkm        reg_hi    vdd       reg_lo vss      sg13_lv_nmos w=1u l=0.13u       $ cascode: xkl vds under vdd
Xkg        vdd       reg_hi    reg_ok vss      sg13_lv_nmos w=1u l=0.13u       $ follower to vdd logic
Xkt        reg_ok    vdd       vss   vss       sg13_lv_nmos w=0.3u l=10u       $ follower sink, 4 uA
Xhd        head      vbg       vcc   vcc       sg13_lv_pmos w=4u l=1u          $ off while vcc - vbg is under 0.4 V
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
Xfn        wait      ok_raw    wait_s vss      sg13_lv_nmos w=1u l=0.13u       $ discharge switch
Xfi        wait_s    nref_top  vss   vss       sg13_lv_nmos w=0.5u l=4u        $ 6 uA copy of the reference: about 8 ns
Xfc        wait      vdd       cap_cmim w=7.5u l=7.5u                          $ 84 fF to vdd: starts not ready
Xi3n       wait_b    wait      vss   vss       sg13_lv_nmos w=1u l=0.13u       $ inverter
Xi3p       wait_b    wait      vdd   vdd       sg13_lv_pmos w=2u l=0.13u       $ inverter
Xi4n       not_ok    wait_b    vss   vss       sg13_lv_nmos w=1u l=0.13u       $ inverter
Xi4p       not_ok    wait_b    vdd   vdd       sg13_lv_pmos w=2u l=0.13u       $ inverter
Xo1        bias_ready not_ok   vss   vss       sg13_lv_nmos w=1u l=0.13u       $ nor2: ready only with tails on
Xo2        bias_ready tails_off vss  vss       sg13_lv_nmos w=1u l=0.13u       $ nor2: falls at once with tails_on
Xo3        nor_c     not_ok    vdd   vdd       sg13_lv_pmos w=4u l=0.13u       $ nor2 series pull-up
Xo4        bias_ready tails_off nor_c vdd      sg13_lv_pmos w=4u l=0.13u       $ nor2 series pull-up
.ends bias_gen
