Cuydel bias bench: cold start, standby and wake of bias_gen
* ------------------------------------------------------------------------------------------------------------
* bias.sp   Cold start, standby and wake of bias_gen
* ------------------------------------------------------------------------------------------------------------
.param vcc=1.8 vdd=1.2

* supplies and control, ramped as in the loop deck; standby from 150 to 250 ns
Vvcc       vcc       0         pwl(0 0 2n {vcc})
Vvdd       vdd       0         pwl(0 0 2n {vdd})
Vton       ton_src   0         pwl(0 0 2n {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd})
Rton       ton_src   tails_on  1k                                   $ standard-cell output stand-in

* device under test
Xbias      vcc vdd 0 tails_on bias_ready vbn                        bias_gen

* vbn load: 439 unit tails of the IP, wire, and a probe tail under half a CML pair
Xload      load_d    vbn       0     0         sg13_lv_nmos w=439u l=0.5u ng=439
Eload      load_d    0         probe_d   0     1                    $ load drains follow the probe's
Cwvbn      vbn       0         200f                                 $ wire estimate
Vpb        vcc       probe_b   0.15                                 $ CML common mode
Xqprobe    vcc       probe_b   probe_d   0     npn13G2 Nx=1 selft=0
Xprobe     probe_d   vbn       probe_s   0     sg13_lv_nmos w=1u l=0.5u ng=1
Vprobe     probe_s   0         0                                    $ probe tail current
Cwready    bias_ready 0        5f                                   $ wire and one flop input

.tran 20p 400n 0 50p
.control
run
wrdata bias.txt v(vbn) v(bias_ready) v(tails_on) i(vprobe) v(xbias.vbg) v(vcc) v(vdd) i(vvcc) i(vvdd)
rusage time
.endc
.end
