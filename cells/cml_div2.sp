* ------------------------------------------------------------------------------------------------------------
* cml_div2.sp   CML divide-by-2 with CMOS clear
* ------------------------------------------------------------------------------------------------------------
* qp toggles on each rising edge of ckp. clr is CMOS (0/vdd), active high: while it is high both latches are
* held with qp low, whatever the clock does. vdd is not used inside. units sets the tail units of each latch
* (load resistors scale with it, so the swing stays 300 mV). Junction areas are left at 0: the kit computes
* them from w and ng. Wire loads (Cw...) are estimates for the schematic.

.subckt cml_div2 vcc vdd vss vbn ckp ckn clr qp qn units=4

* clock level shift
XMfp   vcc   ckp   ckfp  vss    sg13_lv_nmos  w=4u   l=0.13u ng=2             $ follower: clock about 0.95 V at tt, 0.8 V at ss_cold
XMfn   vcc   ckn   ckfn  vss    sg13_lv_nmos  w=4u   l=0.13u ng=2             $ matched to XMfp
XMbp   ckfp  vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit: 0.1 mA follower bias
XMbn   ckfn  vbn   vss   vss    sg13_lv_nmos  w=1u   l=0.5u  ng=1             $ 1 unit
Cwfp   ckfp  vss   3f                                                         $ wire estimate
Cwfn   ckfn  vss   3f                                                         $ wire estimate

* master: transparent while ckp is low, takes the inverted slave
XRmp   vcc   mp    vss          rsil          w=0.5u l={216.4u/units}         $ 3 kohm/units: 300 mV at units x 0.1 mA
XRmn   vcc   mn    vss          rsil          w=0.5u l={216.4u/units}         $ matched
XQmdp  mp    qp    emd   vss    npn13G2       Nx=1                            $ Nx 1: at most 0.4 mA, least load
XQmdn  mn    qn    emd   vss    npn13G2       Nx=1
XQmlp  mn    mp    eml   vss    npn13G2       Nx=1
XQmln  mp    mn    eml   vss    npn13G2       Nx=1
XMmd   emd   ckfn  tm    vss    sg13_lv_nmos  w={2u*units} l=0.13u ng={units} $ wide: full steer on the shifted clock
XMml   eml   ckfp  tm    vss    sg13_lv_nmos  w={2u*units} l=0.13u ng={units} $ matched to XMmd
XMmt   tm    vbn   vss   vss    sg13_lv_nmos  w={1u*units} l=0.5u  ng={units} $ units x 0.1 mA
Cwmp   mp    vss   4f                                                         $ wire estimate
Cwmn   mn    vss   4f                                                         $ wire estimate

* slave: transparent while ckp is high
XRsp   vcc   qp    vss          rsil          w=0.5u l={216.4u/units}         $ 3 kohm/units
XRsn   vcc   qn    vss          rsil          w=0.5u l={216.4u/units}         $ matched
XQsdp  qn    mp    esd   vss    npn13G2       Nx=1
XQsdn  qp    mn    esd   vss    npn13G2       Nx=1
XQslp  qn    qp    esl   vss    npn13G2       Nx=1
XQsln  qp    qn    esl   vss    npn13G2       Nx=1
XMsd   esd   ckfp  ts    vss    sg13_lv_nmos  w={2u*units} l=0.13u ng={units}
XMsl   esl   ckfn  ts    vss    sg13_lv_nmos  w={2u*units} l=0.13u ng={units}
XMst   ts    vbn   vss   vss    sg13_lv_nmos  w={1u*units} l=0.5u  ng={units} $ units x 0.1 mA
Cwqp   qp    vss   8f                                                         $ wire estimate: to the next stage
Cwqn   qn    vss   8f                                                         $ wire estimate

* clear
* Each clear device takes most of its latch's tail away from the clock pair and pulls the positive output
* low through an HBT cascode, so the output never falls below one swing and no HBT saturates. The cascode
* keeps vcc off the clear device's drain.
XQmc   mp    vcc   ecm   vss    npn13G2       Nx=1                            $ cascode
XMmc   ecm   clr   tm    vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units} $ twice the clock device: wins at ff
XQsc   qp    vcc   ecs   vss    npn13G2       Nx=1                            $ cascode
XMsc   ecs   clr   ts    vss    sg13_lv_nmos  w={4u*units} l=0.13u ng={2*units} $ twice the clock device
* The bleeds hold the cascode emitters while clr is low; without them the operating point does not converge.
XMmk   ecm   vbn   vss   vss    sg13_lv_nmos  w=0.15u l=5u   ng=1             $ bleed: about 1 uA
XMsk   ecs   vbn   vss   vss    sg13_lv_nmos  w=0.15u l=5u   ng=1             $ bleed: about 1 uA
.ends cml_div2
