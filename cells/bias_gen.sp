* ------------------------------------------------------------------------------------------------------------
* bias_gen.sp   Bandgap-referenced tail bias with standby and ready
* ------------------------------------------------------------------------------------------------------------
* Brokaw bandgap (npn13G2 1:8) sets vbg; the core's output PMOS drives vbg into four 2 kohm rsil segments, so
* the current is vbg/8k and every tail swing I*R_load tracks rsil. That current is copied through an NMOS
* stage that tails_on can cut, then into two diode-connected unit fingers that make vbn.
* tails_on = 0: the cut stage opens, vbn is pulled to vss; the core, its output branch and the reference of
* the ready comparator stay on. bias_ready compares a unit finger at vbn against 92% of the reference.
* Junction areas: as/ad left at 0, the kit computes them from w and ng.
* PMOS on vcc are unit fingers w=4u l=2u at 10 uA (|vgs| about 0.7 V) so no gate sees more than about 1.2 V.
.subckt bias_gen vcc vdd vss tails_on bias_ready vbn

* bandgap core
Xq1        mirror    vbg       emit      vss   npn13G2 Nx=1                    $ 20 uA, unit emitter
Xq2        core_out  vbg       q2emit    vss   npn13G2 Nx=8                    $ 20 uA, 8x: dVbe = VT ln 8
Xr1        q2emit    emit      vss             rsil w=0.5u l=195u              $ 2.7 kohm: 54 mV / 20 uA
Xr2        emit      vss       vss             rsil w=0.5u l=570u              $ 7.8 kohm: vbg flat, -40 to 125 C
Xp3        mirror    mirror    vcc   vcc       sg13_lv_pmos w=8u l=2u ng=2     $ 20 uA, two unit fingers
Xp4        core_out  mirror    vcc   vcc       sg13_lv_pmos w=8u l=2u ng=2     $ matches xp3
Xcomp      core_out  vbg       cap_cmim w=20u l=20u                            $ 0.6 pF Miller: loop phase margin

* output branch and V-to-I
Xp5        vbg       core_out  vcc   vcc       sg13_lv_pmos w=56u l=2u ng=14   $ 135 uA at unit density
Xrvi1      vbg       vi1       vss             rsil w=1u l=290u                $ 2 kohm segment, as a load
Xrvi2      vi1       vi2       vss             rsil w=1u l=290u                $ 2 kohm segment
Xrvi3      vi2       vi3       vss             rsil w=1u l=290u                $ 2 kohm segment
Xrvi4      vi3       vss       vss             rsil w=1u l=290u                $ 2 kohm segment: 8k total

* start-up
Xs1        core_out  start     vss   vss       sg13_lv_nmos w=1u l=0.5u        $ pulls core_out low from zero state
Xs2        start     vbg       vss   vss       sg13_lv_nmos w=2u l=0.5u        $ releases once vbg passes 0.5 V
Xs3        start     vbg       vcc   vcc       sg13_lv_pmos w=0.5u l=10u       $ weak pull-up, under 1 uA when on

* copy to NMOS reference
Xpx        nref_top  core_out  vcc   vcc       sg13_lv_pmos w=20u l=2u ng=5    $ 48 uA: 5/14 of xp5, tail 100 uA
Xnd        nref_top  nref_top  nref_src vss    sg13_lv_nmos w=2u l=2u ng=2     $ 25 uA a finger, vgs 0.8 V
Xdd        nref_src  vdd       vss   vss       sg13_lv_nmos w=4u l=0.13u       $ always-on twin of the cut switch

* cut stage and vbn
Xns        pgate     nref_top  cut_src vss     sg13_lv_nmos w=2u l=2u ng=2     $ 50 uA, matches xnd
Xcut       cut_src   tails_on  vss   vss       sg13_lv_nmos w=4u l=0.13u       $ opens the reference in standby
Xp1        pgate     pgate     vcc   vcc       sg13_lv_pmos w=20u l=2u ng=5    $ 50 uA, five unit fingers
Xp2        vbn       pgate     vcc   vcc       sg13_lv_pmos w=80u l=2u ng=20   $ 200 uA: 4x xp1
Xnref      vbn       vbn       vss   vss       sg13_lv_nmos w=2u l=0.5u ng=2   $ two unit tails, 100 uA each
Xoff       vbn       tails_off vss   vss       sg13_lv_nmos w=2u l=0.13u       $ pulls vbn to vss in standby

* ready comparator
Xpth       sense     pgate     vcc   vcc       sg13_lv_pmos w=36u l=2u ng=9    $ 90 uA: nine tenths of one tail copy
Xt         sense     vbn       vss   vss       sg13_lv_nmos w=1u l=0.5u        $ unit tail as the sensor
Xcl        sense     vdd       detect vss      sg13_lv_nmos w=1u l=0.13u       $ passes lows, stops below vdd
Xpu        detect    vss       vdd   vdd       sg13_lv_pmos w=0.3u l=4u        $ 2 uA: not ready by default
Xhy        sense     ready_int vss   vss       sg13_lv_nmos w=0.5u l=4u        $ hysteresis once ready

* logic on vdd
Xi1n       ready_int detect    vss   vss       sg13_lv_nmos w=1u l=0.13u       $ inverter
Xi1p       ready_int detect    vdd   vdd       sg13_lv_pmos w=2u l=0.13u       $ inverter
Xi0n       tails_off tails_on  vss   vss       sg13_lv_nmos w=1u l=0.13u       $ input inverter
Xi0p       tails_off tails_on  vdd   vdd       sg13_lv_pmos w=2u l=0.13u       $ input inverter
Xnra       bias_ready detect   vss   vss       sg13_lv_nmos w=1u l=0.13u       $ nor2: ready only with tails on
Xnrb       bias_ready tails_off vss  vss       sg13_lv_nmos w=1u l=0.13u       $ nor2
Xnrc       nor_mid   detect    vdd   vdd       sg13_lv_pmos w=4u l=0.13u       $ nor2 series pull-up
Xnrd       bias_ready tails_off nor_mid vdd    sg13_lv_pmos w=4u l=0.13u       $ nor2 series pull-up
.ends bias_gen
