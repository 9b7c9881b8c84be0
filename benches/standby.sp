Cuydel standby bench: the analog top through standby and wake at 2.0 GHz
* ------------------------------------------------------------------------------------------------------------
* standby.sp   Standby power, wake and held codes of the analog top
* ------------------------------------------------------------------------------------------------------------
* The run starts from the corner's settled active state (standby_settle.sp, 32 ns after the supply ramp), which
* cuydel/settled.py gives as state.ic. The codes of P = 240 stay on the pins throughout, as the logic holds
* them. Standby runs from 13 to 43 ns and the run ends 35 ns into the wake. The clock from the PLL keeps running
* in standby. cuydel/standby_post.py reads standby.txt.

.param vcc=1.8 vdd=1.2
.param period=500p
.include $ROOT/cells/top/coarse_line.sp
.include $ROOT/cells/top/mux8.sp
.include $ROOT/cells/top/div16.sp
.include $ROOT/cells/top/cuydel.sp

* Full supplies from time zero: every node is held at the saved state for the operating point.
Vvcc       vcc       0         {vcc}
Vvdd       vdd       0         {vdd}
Vspine     vcc_sp    0         {vcc}
Vclock     vclk      0         {vcc}

* reference clock: CML levels below its own supply, behind 50 ohm, 30 ps edges, in phase with the state
Vckp       vclk      srcp      pulse(0 0.3 0 30p 30p {period/2-30p} {period})
Vckn       vclk      srcn      pulse(0.3 0 0 30p 30p {period/2-30p} {period})
Rsrcp      srcp      ckinp     50
Rsrcn      srcn      ckinn     50

* tails_on low from 13 to 43 ns
Vton       ton_src   0         pwl(0 {vdd} 13n {vdd} 13.1n 0 43n 0 43.1n {vdd})
Rton       ton_src   tails_on  1k
.include $ROOT/benches/standby_top.inc
.include state.ic

* KLU asks for a diagonal element on every node held by .ic, which rshunt gives (1e12 ohm, 1 pA at 1 V). The
* operating point starts at gmin stepping (noopiter): from the held state plain Newton iteration did not converge
* within its 100 iterations, and each iteration clears every held node's row, which takes about 0.1 s here.
.options method=trap reltol=1e-3 klu rshunt=1e12 noopiter
.save v(ckinp) v(ckinn) v(xdut.inp) v(xdut.inn) v(xdut.t7p) v(xdut.t7n) v(xdut.yp) v(xdut.yn) v(ckoutp) v(ckoutn)
+     v(xdut.vbn) i(vprobe) v(bias_ready) v(tails_on) v(vcc) v(vdd) i(vvcc) i(vvdd)
.control
tran 2p 78n 0 10p
wrdata standby.txt v(ckinp)-v(ckinn) v(xdut.inp)-v(xdut.inn) v(xdut.t7p)-v(xdut.t7n) v(xdut.yp)-v(xdut.yn) v(ckoutp)-v(ckoutn) v(xdut.vbn) i(vprobe) v(bias_ready) v(tails_on) v(vcc) v(vdd) i(vvcc) i(vvdd)
rusage time
.endc
.end
