* ------------------------------------------------------------------------------------------------------------
* detector.sp   Bang-bang phase detector with matched input buffers
* ------------------------------------------------------------------------------------------------------------
* Junction areas are left at 0 on every MOS: the kit computes them from w and ng.
* Wire loads (Cw...) are estimates for the schematic and go once the block is drawn.

* ------------------------------------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------------------------------------
.subckt detector_buffer vcc vss vbn inp inn outp outn
XRp    vcc   outp  vss          rsil          w=1u   l=53.3u          $ 375 ohm: 300 mV at 0.8 mA
XRn    vcc   outn  vss          rsil          w=1u   l=53.3u          $ 375 ohm: 300 mV at 0.8 mA
XQp    outn  inp   tail  vss    npn13G2       Nx=1                    $ 0.8 mA: near peak ft of Nx=1
XQn    outp  inn   tail  vss    npn13G2       Nx=1                    $ 0.8 mA: near peak ft of Nx=1
XMt    tail  vbn   vss   vss    sg13_lv_nmos  w=8u   l=0.5u  ng=8     $ 8 units: 0.8 mA
Cwp    outp  vss   4f                                                 $ wire estimate
Cwn    outn  vss   4f                                                 $ wire estimate
.ends detector_buffer

* ------------------------------------------------------------------------------------------------------------
* CML latch, HBT data and latch pairs on an NMOS clock pair
* ------------------------------------------------------------------------------------------------------------
* Transparent while track is above hold.
.subckt detector_latch vcc vss vbn dp dn track hold qp qn
XRp    vcc   qp    vss          rsil          w=1u   l=107.3u         $ 750 ohm: 300 mV at 0.4 mA
XRn    vcc   qn    vss          rsil          w=1u   l=107.3u         $ 750 ohm: 300 mV at 0.4 mA
XQdp   qn    dp    edata vss    npn13G2       Nx=1                    $ data pair
XQdn   qp    dn    edata vss    npn13G2       Nx=1
XQlp   qn    qp    elatch vss   npn13G2       Nx=1                    $ latch pair: loop gain about 6
XQln   qp    qn    elatch vss   npn13G2       Nx=1
XMtr   edata track tail  vss    sg13_lv_nmos  w=10u  l=0.13u ng=4     $ wide: full steer on 200 mV, low Vt mismatch
XMho   elatch hold tail  vss    sg13_lv_nmos  w=10u  l=0.13u ng=4     $ matched to the track device
XMt    tail  vbn   vss   vss    sg13_lv_nmos  w=4u   l=0.5u  ng=4     $ 4 units: 0.4 mA
Cwp    qp    vss   2f                                                 $ wire estimate
Cwn    qn    vss   2f                                                 $ wire estimate
.ends detector_latch

* ------------------------------------------------------------------------------------------------------------
* Master-slave sampler, clock AC-coupled to the vck common mode
* ------------------------------------------------------------------------------------------------------------
* The clock gates sit at vck through rsil with no DC current, so resistor mismatch adds no clock offset.
.subckt detector_sampler vcc vss vbn vck dp dn ckp ckn qp qn
XCp    ckp   gp    cap_cmim     w=11.5u  l=11.5u                      $ 200 fF: 0.8 of the swing reaches the gates
XCn    ckn   gn    cap_cmim     w=11.5u  l=11.5u                      $ 200 fF
XRbp   gp    vck   vss          rsil          w=0.5u l=293u           $ 4 kohm: 1 ns against a 250 ps half period
XRbn   gn    vck   vss          rsil          w=0.5u l=293u           $ 4 kohm
Cwgp   gp    vss   3f                                                 $ wire estimate
Cwgn   gn    vss   3f                                                 $ wire estimate

* master holds D at the clock's rising edge
Xmaster vcc vss vbn dp dn gn gp mp mn       detector_latch
Xslave  vcc vss vbn mp mn gp gn qp qn       detector_latch
.ends detector_sampler

* ------------------------------------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------------------------------------
* Each buffer drives one data input and one clock input, so both see the same load.
.subckt detector vcc vss vbn refp refn retp retn decp decn
Xbref  vcc vss vbn refp refn rbp rbn        detector_buffer
Xbret  vcc vss vbn retp retn tbp tbn        detector_buffer

* clock common mode vcc - 0.7 V
XRck   vcc   vck   vss          rsil          w=0.5u l=256u           $ 3.5 kohm: 0.7 V at 0.2 mA
XMck   vck   vbn   vss   vss    sg13_lv_nmos  w=2u   l=0.5u  ng=2     $ 2 units: 0.2 mA
XCck   vck   vss   cap_cmim     w=11.5u  l=11.5u                      $ 200 fF: holds vck against clock feedthrough

* sampler: D = reference, CK = returned
Xsample vcc vss vbn vck rbp rbn tbp tbn decp decn      detector_sampler

* mirror sampler: D = returned, CK = reference; load only
Xmirror vcc vss vbn vck tbp tbn rbp rbn mirp mirn      detector_sampler
.ends detector
