* ------------------------------------------------------------------------------------------------------------
* spine_bias.sp   Bandgap tail bias of the spine stand-in
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP: the stand-in's own copy of the bias_gen core and V-to-I, so its tails track rsil as the
* IP's do. No standby and no ready.
.subckt spine_bias vcc_sp vss vbn vcm

* bandgap core, as bias_gen
Xq1        mirror    vbg       emit      vss   npn13G2 Nx=1 selft=0 m=4        $ 20 uA each
Xq2        core_out  vbg       q2emit    vss   npn13G2 Nx=8 selft=0 m=4        $ 20 uA each, 8x area
Xr1        q2emit    emit      vss             rsil w=2.06u l=195u             $ four 2.7 kohm strips as one
Xr2        emit      vss       vss             rsil w=2.06u l=630u             $ four 8.7 kohm strips as one
Xp3        mirror    mirror    vcc_sp vcc_sp   sg13_lv_pmos w=16u l=1u ng=8    $ 80 uA
Xp4        core_out  mirror    vcc_sp vcc_sp   sg13_lv_pmos w=16u l=1u ng=8    $ matches xp3
Xcomp      core_out  comp_z    cap_cmim w=18.3u l=18.3u                        $ 0.5 pF Miller
Xrz        comp_z    vbg       vss             rsil w=1u l=143u                $ 1 kohm nulling zero

* output branch and V-to-I
Xp5        vbg       core_out  vcc_sp vcc_sp   sg13_lv_pmos w=56u l=1u ng=28   $ 270 uA
Xrvi       vbg       vss       vss             rsil w=2u l=1164u               $ 4 kohm, as four 1 kohm strips with their ends

* start-up
Xs1        core_out  start_b   vss   vcc_sp    sg13_lv_pmos w=2u l=1u          $ weaker than the core loop
Xsp        start_b   mirror    vcc_sp vcc_sp   sg13_lv_pmos w=8u l=1u ng=4     $ 40 uA when regulating
Xsn        start_b   vcc_sp    vss   vss       sg13_lv_nmos w=0.5u l=20u       $ a few uA

* tail reference: two unit diodes at 100 uA
Xpx        vbn       core_out  vcc_sp vcc_sp   sg13_lv_pmos w=40u l=1u ng=20   $ 190 uA: 20/28 of xp5
Xnref      vbn       vbn       vss   vss       sg13_lv_nmos w=2u l=0.5u ng=2   $ two unit tails

* common mode of a repeater output, for the segments' far ends
XRcm       vcc_sp    vcm       vss             rsil w=1u l=71.4u               $ 500 ohm: half a repeater load
XMcm       vcm       vbn       vss   vss       sg13_lv_nmos w=3u l=0.5u ng=3   $ a repeater's tail
.ends spine_bias
