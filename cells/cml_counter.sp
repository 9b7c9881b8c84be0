* ------------------------------------------------------------------------------------------------------------
* cml_counter.sp   Four-stage CML ripple counter with one clear sequencer
* ------------------------------------------------------------------------------------------------------------
* npn13G2 selft=0: self-heating is off, because with it the whole loop's operating point fails (NaN in the
* thermal node); no HBT here dissipates over 2 mW.
* The counter counts up on the rising edges of ckp, with bits q1p, q2p, q3n and q4p; each stage toggles as the
* bit before it falls. clr is CMOS (0/vdd), active high: while it is high every stage is held with qp low,
* which is count 4 with the third bit taken from q3n. Junction areas are left at 0: the kit computes them from
* w and ng. Wire loads (Cw...) are estimates for the schematic.

.subckt cml_counter vcc vdd vss vbn ckp ckn clr q4p q4n

* clear sequencing, shared by the four stages
Xclr   vdd vss clr sclr sen mclr men                                cml_counter_clear

* stages
Xd1    vcc vss vbn ckp ckn sclr sen mclr men q1p q1n                cml_counter_stage  units=4
Xd2    vcc vss vbn q1n q1p sclr sen mclr men q2p q2n                cml_counter_stage  units=2
Xd3    vcc vss vbn q2n q2p sclr sen mclr men q3p q3n                cml_counter_stage  units=1
Xd4    vcc vss vbn q3p q3n sclr sen mclr men q4p q4n                cml_counter_stage  units=1
.ends cml_counter

* ------------------------------------------------------------------------------------------------------------
* Divide-by-2 stage: two latches, clock level shift and clear branches
* ------------------------------------------------------------------------------------------------------------
* qp toggles on each rising edge of ckp. While sclr and mclr are high and sen and men low, both latches are
* held with qp low, whatever the clock does. units sets the tail units of each latch; the load resistors scale
* with it, so the swing stays 300 mV.
.subckt cml_counter_stage vcc vss vbn ckp ckn sclr sen mclr men qp qn units=4

* clock level shift
XMfp   vcc   ckp   ckfp  vss    sg13_lv_nmos  w=16u  l=0.13u ng=8             $ wide follower: clock high 1.02 V at ss_cold
XMfn   vcc   ckn   ckfn  vss    sg13_lv_nmos  w=16u  l=0.13u ng=8             $ matched to XMfp
XMbp   ckfp  vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit: 0.1 mA follower bias
XMbn   ckfn  vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit
Cwfp   ckfp  vss   3f                                                         $ wire estimate
Cwfn   ckfn  vss   3f                                                         $ wire estimate

* master: transparent while ckp is low, takes the inverted slave
XRmp   vcc   mp    vss          rsil          w=0.5u l={216.4u/units}         $ 3 kohm/units: 300 mV at units x 0.1 mA
XRmn   vcc   mn    vss          rsil          w=0.5u l={216.4u/units}         $ matched
XQmdp  mp    qp    emd   vss    npn13G2       Nx=1 selft=0                    $ Nx 1: at most 0.4 mA, least load
XQmdn  mn    qn    emd   vss    npn13G2       Nx=1 selft=0
XQmlp  mn    mp    eml   vss    npn13G2       Nx=1 selft=0
XQmln  mp    mn    eml   vss    npn13G2       Nx=1 selft=0
XMmd   emd   ckfn  srm   vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units} $ wide: low Vgs leaves the tail its headroom
XMml   eml   ckfp  srm   vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units} $ matched to XMmd
XMme   srm   men   tm    vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units} $ enable: 20 mV in triode
XMmt   tm    vbn   vss   vss    sg13_lv_nmos  w={1u*units} l=0.5u  ng={units}   $ units x 0.1 mA
Cwmp   mp    vss   4f                                                         $ wire estimate
Cwmn   mn    vss   4f                                                         $ wire estimate

* slave: transparent while ckp is high
XRsp   vcc   qp    vss          rsil          w=0.5u l={216.4u/units}         $ 3 kohm/units
XRsn   vcc   qn    vss          rsil          w=0.5u l={216.4u/units}         $ matched
XQsdp  qn    mp    esd   vss    npn13G2       Nx=1 selft=0
XQsdn  qp    mn    esd   vss    npn13G2       Nx=1 selft=0
XQslp  qn    qp    esl   vss    npn13G2       Nx=1 selft=0
XQsln  qp    qn    esl   vss    npn13G2       Nx=1 selft=0
XMsd   esd   ckfp  srs   vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units}
XMsl   esl   ckfn  srs   vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units}
XMse   srs   sen   ts    vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units} $ enable
XMst   ts    vbn   vss   vss    sg13_lv_nmos  w={1u*units} l=0.5u  ng={units}   $ units x 0.1 mA
Cwqp   qp    vss   8f                                                         $ wire estimate: to the next stage
Cwqn   qn    vss   8f                                                         $ wire estimate

* clear
* The clear switch moves each tail from its clock pair to a branch that pulls the positive output low through
* an HBT cascode, so the output falls by one swing and no HBT saturates. The cascode keeps vcc off the clear
* device's drain; its base sits on the other output, which rises as the clear acts (with the base on vcc the
* operating point fails to converge).
XQmc   mp    mn    ecm   vss    npn13G2       Nx=1 selft=0                    $ cascode
XMmc   ecm   mclr  tm    vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units} $ as the enable switch
XQsc   qp    qn    ecs   vss    npn13G2       Nx=1 selft=0                    $ cascode
XMsc   ecs   sclr  ts    vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units} $ as the enable switch
XMmk   ecm   vbn   vss   vss    sg13_lv_nmos  w=0.15u l=5u   ng=1             $ bleed: about 1 uA holds the idle cascode
XMsk   ecs   vbn   vss   vss    sg13_lv_nmos  w=0.15u l=5u   ng=1             $ bleed
.ends cml_counter_stage

* ------------------------------------------------------------------------------------------------------------
* Clear sequencer
* ------------------------------------------------------------------------------------------------------------
* A tail must never lose its path, or both outputs float high and the next stage sees a false edge: each
* latch's clear device turns on before its enable turns off, and back. The slave is released first (it then
* agrees with the held master), the master about 250 ps later at tt, so at most the master meets its own clock.
* Every device is sized for 8 units of switch gates (the stages' 4 + 2 + 1 + 1), twice the load of a units-4
* stage.
.subckt cml_counter_clear vdd vss clr sclr sen mclr men

* delay chain
XMd1p  clra  clr   vdd   vdd    sg13_lv_pmos  w=2u   l=0.13u ng=1             $ clrs about 135 ps after clr at tt
XMd1n  clra  clr   vss   vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
XMd2p  clrs  clra  vdd   vdd    sg13_lv_pmos  w=2u   l=0.13u ng=1
XMd2n  clrs  clra  vss   vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
XMd3p  clrc  clrs  vdd   vdd    sg13_lv_pmos  w=1u   l=0.25u ng=1             $ longer channel: clrm 225 ps after clrs
XMd3n  clrc  clrs  vss   vss    sg13_lv_nmos  w=0.6u l=0.25u ng=1
XMd4p  clrm  clrc  vdd   vdd    sg13_lv_pmos  w=1u   l=0.25u ng=1
XMd4n  clrm  clrc  vss   vss    sg13_lv_nmos  w=0.6u l=0.25u ng=1

* slave: clear = clr or clrs, enable = not (clr and clrs)
XMsop1 sor1  clr   vdd   vdd    sg13_lv_pmos  w=4u   l=0.13u ng=2             $ NOR
XMsop2 snor  clrs  sor1  vdd    sg13_lv_pmos  w=4u   l=0.13u ng=2
XMson1 snor  clr   vss   vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
XMson2 snor  clrs  vss   vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
XMsip  sclr  snor  vdd   vdd    sg13_lv_pmos  w=8u   l=0.13u ng=4             $ clear driver: 32 um of switch gate
XMsin  sclr  snor  vss   vss    sg13_lv_nmos  w=4u   l=0.13u ng=2
XMsap1 sen   clr   vdd   vdd    sg13_lv_pmos  w=8u   l=0.13u ng=4             $ NAND drives 32 um of enable gate
XMsap2 sen   clrs  vdd   vdd    sg13_lv_pmos  w=8u   l=0.13u ng=4
XMsan1 sen   clr   san   vss    sg13_lv_nmos  w=8u   l=0.13u ng=4
XMsan2 san   clrs  vss   vss    sg13_lv_nmos  w=8u   l=0.13u ng=4

* master: as the slave, on the later clrm
XMmop1 mor1  clr   vdd   vdd    sg13_lv_pmos  w=4u   l=0.13u ng=2             $ NOR
XMmop2 mnor  clrm  mor1  vdd    sg13_lv_pmos  w=4u   l=0.13u ng=2
XMmon1 mnor  clr   vss   vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
XMmon2 mnor  clrm  vss   vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
XMmip  mclr  mnor  vdd   vdd    sg13_lv_pmos  w=8u   l=0.13u ng=4             $ clear driver
XMmin  mclr  mnor  vss   vss    sg13_lv_nmos  w=4u   l=0.13u ng=2
XMmap1 men   clr   vdd   vdd    sg13_lv_pmos  w=8u   l=0.13u ng=4             $ NAND
XMmap2 men   clrm  vdd   vdd    sg13_lv_pmos  w=8u   l=0.13u ng=4
XMman1 men   clr   man   vss    sg13_lv_nmos  w=8u   l=0.13u ng=4
XMman2 man   clrm  vss   vss    sg13_lv_nmos  w=8u   l=0.13u ng=4

* lines to every stage
Cwsc   sclr  vss   10f                                                        $ wire estimate: four stages
Cwse   sen   vss   10f                                                        $ wire estimate
Cwmc   mclr  vss   10f                                                        $ wire estimate
Cwme   men   vss   10f                                                        $ wire estimate
.ends cml_counter_clear
