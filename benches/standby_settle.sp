Cuydel standby settle deck: the analog top from the supply ramp to a settled active state
* ------------------------------------------------------------------------------------------------------------
* standby_settle.sp   Power-up of the standby bench, saved for its corner
* ------------------------------------------------------------------------------------------------------------
* Run by make states (python3 -m cuydel.settled standby --save). The codes of P = 240 are on the pins, the
* tails are on from the ramp, and the state is saved at 32 ns, a whole number of clock periods, after bias_ready
* and the tails have settled at every corner (24.4 ns at ss_cold in the bias bench).

.param vcc=1.8 vdd=1.2
.param period=500p
.include $ROOT/cells/top/coarse_line.sp
.include $ROOT/cells/top/mux8.sp
.include $ROOT/cells/top/div16.sp
.include $ROOT/cells/top/cuydel.sp

* supplies ramp from zero as in the loop deck; the spine stub and the clock source have their own
Vvcc       vcc       0         pwl(0 0 2n {vcc})
Vvdd       vdd       0         pwl(0 0 2n {vdd})
Vspine     vcc_sp    0         pwl(0 0 2n {vcc})
Vclock     vclk      0         pwl(0 0 2n {vcc})

* reference clock: CML levels below its own supply, behind 50 ohm, 30 ps edges
Vckp       vclk      srcp      pulse(0 0.3 0 30p 30p {period/2-30p} {period})
Vckn       vclk      srcn      pulse(0.3 0 0 30p 30p {period/2-30p} {period})
Rsrcp      srcp      ckinp     50
Rsrcn      srcn      ckinn     50

Vton       ton_src   0         pwl(0 0 2n {vdd})
Rton       ton_src   tails_on  1k
.include $ROOT/benches/standby_top.inc

.options method=trap reltol=1e-3 klu
.save v(bias_ready) v(ckoutp) v(ckoutn)
.control
tran 2p 32n 0 10p
wrnodev settled.ic
rusage time
.endc
.end
