Cuydel line bench: delay at every position, 1.6 GHz
* ------------------------------------------------------------------------------------------------------------
* line16.sp   Line delay against position at 1.6 GHz
* ------------------------------------------------------------------------------------------------------------
* The forward path (IBUF, coarse line, both mux trees, interpolator and driver into the first spine segment)
* steps through P = 0..479 with the clock running, so handover steps and the idle pair's feed-through are in
* the curve. cuydel/line_post.py reduces line.txt.

.param vcc=1.8 vdd=1.2
.param period=625p warm={6*period} hold={2*period}
.include $ROOT/cells/top/coarse_line.sp
.include $ROOT/cells/top/mux8.sp
.include $ROOT/benches/line_codes.inc
.include $ROOT/benches/forward_path.inc

.control
tran 2p 658n 0 5p
wrdata line.txt v(ckinp)-v(ckinn) v(outp)-v(outn)
rusage time
.endc
.end
