bias bench: power-up, standby and wake of bias_gen
* ------------------------------------------------------------------------------------------------------------
* bias.sp   Power-up, standby and wake of bias_gen
* ------------------------------------------------------------------------------------------------------------
* Supplies ramp from 0 over 200 ns with tails_on following vdd; tails_on falls at 1.0 us for 300 ns.
* vbn carries 439 unit tail gates plus the probe (440) and 200 fF of wire; the probe is one unit tail whose
* drain sits at vcc - 1.0 V (a CML tail node) and draws from vcc, so it counts in both power figures.
* ready_ns counts from the end of the supply ramp; tail_ua, vbg_v and ir_mv are read just before standby.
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
Vload      load_d    0         {vcc-1}                              $ tails of the IP, not counted
Cwvbn      vbn       0         200f                                 $ wire estimate
Xprobe     probe_d   vbn       0     0         sg13_lv_nmos w=1u l=0.5u ng=1
Vprobe     vcc       probe_d   1.0                                  $ probe tail current meter
Cready     bias_ready 0        5f                                   $ one flop input

* 2 kohm-nominal rsil of the V-to-I width, for I*R
Xrref      rref      0         0               rsil w=1u l=290u
Vrref      rref      0         1.0

.control
tran 0.1n 1.8u
meas tran ready_t  when v(bias_ready)=0.6 rise=1
meas tran wake_ns  trig v(tails_on) val=0.6 rise=1 td=1.1u targ v(bias_ready) val=0.6 rise=1 td=1.1u
meas tran tail_a   find i(vprobe) at=990n
meas tran vbg_v    find v(xbias.vbg) at=990n
meas tran tail_wk  find i(vprobe) at=1790n
let psupply = -(v(vcc)*i(vvcc) + v(vdd)*i(vvdd))
meas tran pact     avg psupply from=900n to=990n
meas tran pstb     avg psupply from=1200n to=1295n
meas tran rref_a   find i(vrref) at=990n
let ready_ns   = (ready_t - 200e-9)*1e9
let wake_ns    = wake_ns*1e9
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
echo "ready_ns = $&ready_ns"
echo "wake_ns = $&wake_ns"
echo "wake_tail_ua = $&wake_ua"
echo "power_mw = $&power_mw"
echo "standby_mw = $&standby_mw"
rusage cputime
.endc
.end
