Cuydel handover bench: search step, back-off and carries with the clock running
* ------------------------------------------------------------------------------------------------------------
* handover.sp   Hitless coarse-fine handover at 2.0 GHz
* ------------------------------------------------------------------------------------------------------------
* The forward path takes three search steps (P = 64 to 160, each split 15, 2 and 15 units as the logic moves
* them), walks the back-off to 144 one unit a step, then carries up through 160 and back, with 4 periods
* between a select and its weights and 3 between steps. Successive code changes come at successive eighths of
* a period, so every kind of step meets the clock at several phases. The first change comes after 8 ns, when
* the path has settled at ss. cuydel/handover_post.py checks every output pulse and period after 7.5 ns in
* handover.txt.

.param vcc=1.8 vdd=1.2
.param period=500p warm={16*period} hold={3*period}
.include $ROOT/cells/top/coarse_line.sp
.include $ROOT/cells/top/mux8.sp
.include $ROOT/benches/handover_codes.inc
.include $ROOT/benches/forward_path.inc

.options klu
.save v(outp) v(outn)

.control
tran 5p 98n 0 10p
wrdata handover.txt v(outp)-v(outn)
rusage time
.endc
.end
