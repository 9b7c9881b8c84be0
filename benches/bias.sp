bias bench: power-up, standby and wake of bias_gen
* ------------------------------------------------------------------------------------------------------------
* bias.sp   Power-up, standby and wake of bias_gen
* ------------------------------------------------------------------------------------------------------------
* Supplies ramp from 0 over 200 ns with tails_on following vdd; tails_on falls at 1.0 us for 300 ns.
* vbn carries 439 unit tail gates plus the probe (440) and 200 fF of wire. The probe is one unit tail under
* an npn13G2 whose base sits at vcc - 0.15 V, the CML common mode, so its drain is a real tail node; it draws
* from vcc and counts in both power figures. The 439 load tails copy the probe's drain voltage.
* ready_ns counts from the start of the supply ramp to bias_ready's last rise before standby; ready_first_ns
* is its first rise, equal when there is no early pulse; bias_ready is read against 0.6 V. tail_ua (the probe's
* current), vbg_v and ir_mv (tail_ua times the 2 kohm rsil below) are read at 990 ns, just before standby.
* power_mw averages 900 to 990 ns, standby_mw the last 95 ns of standby. The vbn error figures are the largest
* distance of vbn from its final value after bias_ready rises, in percent; fall_ns is tails_on falling to
* bias_ready falling.
.param vcc=1.8 vdd=1.2
.option method=trap

* supplies and control
Vvcc       vcc       0         PWL(0 0 200n {vcc})
Vvdd       vdd       0         PWL(0 0 200n {vdd})
Vton       ton_src   0         PWL(0 0 200n {vdd} 1000n {vdd} 1000.1n 0 1300n 0 1300.1n {vdd})
Rton       ton_src   tails_on  1k                                   $ standard-cell output stand-in

* device under test
Xbias      vcc vdd 0 tails_on bias_ready vbn                        bias_gen

* vbn load: 439 unit tails, wire, probe
Xload      load_d    vbn       0     0         sg13_lv_nmos w=439u l=0.5u ng=439
Eload      load_d    0         probe_d   0     1                    $ tails of the IP, not counted
Cwvbn      vbn       0         200f                                 $ wire estimate
Vpb        vcc       probe_b   0.15                                 $ CML common mode
Xqprobe    vcc       probe_b   probe_d   0     npn13G2 Nx=1 selft=0 $ half of a CML pair; no self-heating, as the cells
Xprobe     probe_d   vbn       probe_s   0     sg13_lv_nmos w=1u l=0.5u ng=1
Vprobe     probe_s   0         0                                    $ probe tail current meter
Cwready    bias_ready 0        5f                                   $ wire and one flop input estimate

* 2 kohm-nominal rsil of the V-to-I width, for I*R
Xrref      rref      0         0               rsil w=1u l=290u
Vrref      rref      0         1.0

.control
tran 0.1n 1.8u
meas tran ready_f  when v(bias_ready)=0.6 rise=1
meas tran ready_t  when v(bias_ready)=0.6 cross=last from=0 to=990n
meas tran wake_ns  trig v(tails_on) val=0.6 rise=1 td=1.1u targ v(bias_ready) val=0.6 rise=1 td=1.1u
meas tran fall_ns  trig v(tails_on) val=0.6 fall=1 targ v(bias_ready) val=0.6 fall=1 td=900n
meas tran tail_a   find i(vprobe) at=990n
meas tran vds_v    find v(probe_d) at=990n
meas tran vbg_v    find v(xbias.vbg) at=990n
meas tran tail_wk  find i(vprobe) at=1790n
meas tran vbn_fin  find v(vbn) at=990n
meas tran vbn_hi   max v(vbn) from=ready_t to=990n
meas tran vbn_lo   min v(vbn) from=ready_t to=990n
meas tran wake_t   when v(bias_ready)=0.6 rise=1 td=1.3u
meas tran vbn_wfin find v(vbn) at=1790n
meas tran vbn_whi  max v(vbn) from=wake_t to=1790n
meas tran vbn_wlo  min v(vbn) from=wake_t to=1790n
let psupply = -(v(vcc)*i(vvcc) + v(vdd)*i(vvdd))
meas tran pact     avg psupply from=900n to=990n
meas tran pstb     avg psupply from=1200n to=1295n
meas tran rref_a   find i(vrref) at=990n
let ready_ns   = ready_t*1e9
let settle_pct = 100*max(vbn_hi - vbn_fin, vbn_fin - vbn_lo)/vbn_fin
let wake_pct   = 100*max(vbn_whi - vbn_wfin, vbn_wfin - vbn_wlo)/vbn_wfin
let first_ns   = ready_f*1e9
let wake_ns    = wake_ns*1e9
let fall_ns    = fall_ns*1e9
let tail_ua    = tail_a*1e6
let wake_ua    = tail_wk*1e6
let power_mw   = pact*1e3
let standby_mw = pstb*1e3
let rref_ohm   = -1/rref_a
let ir_mv      = tail_a*rref_ohm*1e3
echo "tail_ua = $&tail_ua"
echo "vbg_v = $&vbg_v"
echo "ir_mv = $&ir_mv"
echo "rref_ohm = $&rref_ohm"
echo "probe_vds_v = $&vds_v"
echo "ready_ns = $&ready_ns"
echo "ready_first_ns = $&first_ns"
echo "wake_ns = $&wake_ns"
echo "fall_ns = $&fall_ns"
echo "ready_vbn_err_pct = $&settle_pct"
echo "wake_vbn_err_pct = $&wake_pct"
echo "wake_tail_ua = $&wake_ua"
echo "power_mw = $&power_mw"
echo "standby_mw = $&standby_mw"
rusage time
.endc
.end
