* ------------------------------------------------------------------------------------------------------------
* detector.sp   Bang-bang phase detector with matched input buffers
* ------------------------------------------------------------------------------------------------------------
* Junction areas are left at 0 on every MOS: the kit computes them from w and ng.
* Every npn13G2 has selft=0: with self-heating on, the whole loop's operating point fails (NaN in the HBT
* thermal node).
* The block is drawn (layout/detector.py): its wire loads come from the extracted layout, not from this file.

* ------------------------------------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------------------------------------
.subckt detector_buffer vcc vss vbn inp inn outp outn
* 1.2 mA on 250 ohm: the edge rate at the master's data and clock inputs sets the offset spread at ss.
XRp    vcc   outp  vss          rsil          w=1u   l=34.8u          $ 250 ohm: 300 mV at 1.2 mA
XRn    vcc   outn  vss          rsil          w=1u   l=34.8u          $ 250 ohm: 300 mV at 1.2 mA
* Four Nx=1 devices a side: the kit draws each device's area on its own, so the pair's offset halves. They are
* placed ABBA ABBA in one row with a dummy HBT at each end.
XQp1   outn  inp   tail  vss    npn13G2       Nx=1 selft=0            $ 0.3 mA each
XQp2   outn  inp   tail  vss    npn13G2       Nx=1 selft=0
XQp3   outn  inp   tail  vss    npn13G2       Nx=1 selft=0
XQp4   outn  inp   tail  vss    npn13G2       Nx=1 selft=0
XQn1   outp  inn   tail  vss    npn13G2       Nx=1 selft=0
XQn2   outp  inn   tail  vss    npn13G2       Nx=1 selft=0
XQn3   outp  inn   tail  vss    npn13G2       Nx=1 selft=0
XQn4   outp  inn   tail  vss    npn13G2       Nx=1 selft=0
XMt    tail  vbn   vss   vss    sg13_lv_nmos  w=12u  l=0.5u  ng=12    $ 12 units: 1.2 mA
.ends detector_buffer

* ------------------------------------------------------------------------------------------------------------
* Master latch, HBT data and latch pairs on an NMOS clock pair
* ------------------------------------------------------------------------------------------------------------
* Transparent while track is above hold. Its setup time is the detector's largest systematic offset, so it
* runs at twice the slave's current on half the load.
.subckt detector_master vcc vss vbn dp dn track hold qp qn
XRp    vcc   qp    vss          rsil          w=1u   l=53.3u          $ 375 ohm: 300 mV at 0.8 mA
XRn    vcc   qn    vss          rsil          w=1u   l=53.3u
XQdp   qn    dp    edata vss    npn13G2       Nx=1 selft=0            $ data pair
XQdn   qp    dn    edata vss    npn13G2       Nx=1 selft=0
* Two Nx=1 devices a side in the latch pair: its offset decides near the flip at ss, where the master resolves
* late. Their load moves the setup, which the clock delay below is tuned for. They are placed ABBA with a dummy
* HBT at each end, and the clock pair's fingers interleave ABBA between dummy gates.
XQlp1  qn    qp    elatch vss   npn13G2       Nx=1 selft=0            $ latch pair: loop gain about 6
XQlp2  qn    qp    elatch vss   npn13G2       Nx=1 selft=0
XQln1  qp    qn    elatch vss   npn13G2       Nx=1 selft=0
XQln2  qp    qn    elatch vss   npn13G2       Nx=1 selft=0
XMtr   edata track tail  vss    sg13_lv_nmos  w=10u  l=0.13u ng=4     $ wide: full steer on 200 mV, low mismatch
XMho   elatch hold tail  vss    sg13_lv_nmos  w=10u  l=0.13u ng=4     $ matched to the track device
XMt    tail  vbn   vss   vss    sg13_lv_nmos  w=8u   l=0.5u  ng=8     $ 8 units: 0.8 mA
.ends detector_master

* ------------------------------------------------------------------------------------------------------------
* Slave latch
* ------------------------------------------------------------------------------------------------------------
.subckt detector_slave vcc vss vbn dp dn track hold qp qn
XRp    vcc   qp    vss          rsil          w=1u   l=107.3u         $ 750 ohm: 300 mV at 0.4 mA
XRn    vcc   qn    vss          rsil          w=1u   l=107.3u
XQdp   qn    dp    edata vss    npn13G2       Nx=1 selft=0            $ smallest: least load on the master
XQdn   qp    dn    edata vss    npn13G2       Nx=1 selft=0
XQlp   qn    qp    elatch vss   npn13G2       Nx=1 selft=0            $ latch pair: loop gain about 6
XQln   qp    qn    elatch vss   npn13G2       Nx=1 selft=0
XMtr   edata track tail  vss    sg13_lv_nmos  w=10u  l=0.13u ng=4     $ as in the master: equal clock load
XMho   elatch hold tail  vss    sg13_lv_nmos  w=10u  l=0.13u ng=4
XMt    tail  vbn   vss   vss    sg13_lv_nmos  w=4u   l=0.5u  ng=4     $ 4 units: 0.4 mA
.ends detector_slave

* ------------------------------------------------------------------------------------------------------------
* Master-slave sampler, clock AC-coupled to the vck common mode
* ------------------------------------------------------------------------------------------------------------
* The clock gates sit at vck through rsil with no DC current, so resistor mismatch adds no clock offset.
.subckt detector_sampler vcc vss vbn vck dp dn ckp ckn qp qn
XCp    ckp   cp    cap_cmim     w=11.5u  l=11.5u                      $ 200 fF: 0.8 of the swing at the gates
XCn    ckn   cn    cap_cmim     w=11.5u  l=11.5u                      $ 200 fF
XRdp   cp    gp    vss          rsil          w=2u   l=27.4u          $ 100 ohm: delay cancels master setup
XRdn   cn    gn    vss          rsil          w=2u   l=27.4u          $ 100 ohm
XRbp   gp    vck   vss          rsil          w=0.5u l=293u           $ 4 kohm: 1 ns, half period 250 ps
XRbn   gn    vck   vss          rsil          w=0.5u l=293u           $ 4 kohm

* master holds D at the clock's rising edge
Xmaster vcc vss vbn dp dn gn gp mp mn       detector_master
Xslave  vcc vss vbn mp mn gp gn qp qn       detector_slave
.ends detector_sampler

* ------------------------------------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------------------------------------
* Each buffer drives one data input and one clock input, so both see the same load.
.subckt detector vcc vss vbn refp refn retp retn decp decn
Xbref  vcc vss vbn refp refn rbp rbn        detector_buffer
Xbret  vcc vss vbn retp retn tbp tbn        detector_buffer

* clock common mode 0.63 vcc
* A ratio of rsil keeps vck where the tails need it (0.34 V on the master tail at ss_cold), whatever the
* sheet resistance and the bias current.
XRcku  vcc   vck   vss          rsil          w=0.5u l=488u           $ 6.66 kohm: 0.1 mA
XRckd  vck   vss   vss          rsil          w=0.5u l=831.5u         $ 11.34 kohm: vck = 0.63 vcc
XCck   vck   vss   cap_cmim     w=11.5u  l=11.5u                      $ 200 fF: against clock feedthrough

* sampler: D = reference, CK = returned
Xsample vcc vss vbn vck rbp rbn tbp tbn decp decn      detector_sampler

* mirror sampler: D = returned, CK = reference; load only
Xmirror vcc vss vbn vck tbp tbn rbp rbn mirp mirn      detector_sampler
.ends detector
