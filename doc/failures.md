# Design failures

Each note names the failure, its cause and the fix. Figures are from schematic hand runs of the block's own
bench at the corner named, unless a note says otherwise.

## 1. Whole loop

**1.1 Operating point lost in the HBT thermal node.** With npn13G2 self-heating on (selft=1), the operating
point of the line, of the divider and of the whole loop failed at tt: ngspice reported that the temperature
limiting function received NaN, and gmin and source stepping both failed. Fix: selft=0 on every npn13G2 of the
IP. No device of the IP dissipates over 2 mW, so the error is a few kelvin at most.

**1.2 No DC operating point at full supply.** The dividers' latches and the one-shot, and the bandgap at ss and
ff, have no operating point that ngspice finds from static supplies, even with node sets on the bandgap and on
every latch (converged at ff only). Fix: every deck that holds bias_gen or DIV16 ramps vcc and vdd from zero in
2 ns, and measures after the bias has settled (vbn within 0.2% after 73 to 89 ns; bias_ready at 51 to 67 ns).

**1.3 A space before a minus sign joined two vectors.** The loop deck wrote `v(lock) -i(vvcc)`, which ngspice
reads as one difference, so the waveform file had 7 columns for 9 vectors. Fix: currents are written as they
are and negated in the script, whose reader refuses a file with the wrong number of columns.

**1.4 Inline comments.** A `*` after a device's parameters is not a comment in ngspice; the sign-off parser took
its last word as the subcircuit name. Fix: inline comments start with `$`.

**1.5 The whole loop on transistors takes over 30 minutes a corner.** About 1,500 devices: a 70 ns probe took 12
to 20 minutes of CPU on a loaded machine, so a 450 ns closed loop from a 30 ps start comes to over an hour a
corner. Fix: the loop bench runs the specification's two-run form; the whole loop is the make target loop-full.

**1.6 At ss the transistor run did not start in lock (open).** The probe ends at 70 ns, while the bias (vbn within
0.2% after 73 ns from a 2 ns ramp) and the 2.4 ns path were still settling at ss; the run placed one step late of
the probe's lock point read -94 ps at its first update and -13.5 ps mean over its last ten, and its first
correction moved P down, away from lock. Two causes have been fixed since: vbn now settles within 0.5% by
19.0 ns at ss (note 6.6), and the spine stand-in no longer loses edges at ss (note 7.4), where the returned
clock had carried 9 to 12 rising edges in each 16 reference periods. The loop at ss has not been rerun with
both fixes, and the detector and its converter at ss still have to be checked inside the loop.

**1.7 At ff the transistor run aborted in the bandgap's start-up.** ngspice stopped at 19.5 ns with a time step
too small on an npn13G2 of the bandgap core; itl4 = 100 did not help, and method = gear ran through to 26 ns by
hand. Cause: the start-up device pulled core_out to vss until the core carried current, so the output PMOS drove
vbg to 1.74 V at 18 to 20 ns with both core transistors saturated (bias bench at ff, previous bias_gen). Fix: note
6.6; vbg now peaks at 1.17 V at ff, and the core transistors stay out of saturation. The loop deck at ff, cut at
40 ns with the logic preset one step late of each bias's lock point (P = 90 and 89, from the same cut run at P =
224), stopped the same way at 17.0 ns with the previous bias_gen and ran through with the new one, bias_ready
rising at 13.4 ns (hand runs of the loop deck's first 40 ns; the whole loop bench at ff has not been rerun).

**1.8 A probe deck saved a node that only the logic deck has.** With the codes held by resistors in place of
the logic, the deck still wrote v(div_rst), which exists only behind the logic's bridge, and ngspice stopped at
the write after 30 minutes of transient (loop bench at tt). Fix: both decks write the pin node v(div_rst_pin),
and each deck is run for 0.3 ns by hand before a long run.

**1.9 Two reversals do not fit a short transistor run.** The transistor run was to run until the position had
reversed twice. After the first reversal LOCK rises and the threshold goes from TH_RELOCK 2 to TH_TRACK 4, and
the model (the RTL around a line of 1.8 to 5 ps steps) puts the second reversal 8 to 13 updates later, 21 to
26 updates after the load from three or four steps off. At 12 to 14 CPU s a simulated ns that is over 15 CPU
minutes more a corner. Fix: the transistor run takes 20 updates from three steps late and fails unless at least
four follow the first reversal; the static phase error is their mean.

**1.10 The transistor loop costs more than planned (open).** The loop deck with the logic ran at about 14 CPU s
a simulated ns on a loaded machine (a 289 ns run past 68 CPU minutes), and the probe with held codes at 12 s a
ns, against 7 to 9 assumed. With the probe (44 ns) and the run (255 ns) both ramping the supplies, the bench took
about 64 CPU minutes a corner. The levers were measured at tt on 5 to 10 ns of the probe deck (P = 224), each
started from the node voltages of one 90 ns probe (build/hand/probe_tt, runs build/hand/lev_*, schematic):

| Lever | Phase error at the pins | CPU | Kept |
|---|---|---|---|
| maximum step 5 ps (as before) | -64.69 ps | 86 s for 6 ns | yes |
| maximum step 2.5 ps | -66.16 ps | 123 s for 6 ns | no |
| maximum step 10 ps | -59.81 ps | 86 s for 10 ns | no |
| maximum step 20 ps | -33.81 ps | 66 s for 10 ns | no |
| KLU off (5 ps) | -64.69 ps, every edge within 0.001 ps | 86 s for 6 ns | yes |

Four steps in five sit at the 5 ps maximum (225 time points a ns), so the maximum sets the cost, and a longer
one moves the path delay by far more than a fine step. trtol was not tried, because the local error sets only
the steps shorter than the maximum. Note that 5 ps itself leaves about 1.5 ps in the path delay against 2.5 ps.
That moves the probe's lock point by half a step, while the loop's static phase error is set at the detector,
whose two inputs see the same step. KLU gave no gain on this machine with the cores loaded (the 21% of an
earlier probe at 44 ns did not repeat) and aborted the ss run (note 1.12), so it was removed. What was kept
changes the count of simulated ns:

- The run and a second probe start from the first probe's node voltages, saved by wrnodev, so the bias settles
  once. The next deck holds every node of the IP and the spine at them for its operating point at full supply.
  With uic the devices' internal nodes started at zero and ngspice stopped at 20 fs (time step too small in
  IBUF). From the saved state at 40 ns the phase error at P = 224 read within 0.15 ps of the continuous probe in
  the first ns and within 0.03 ps after 3 ns (build/hand/r40_tt).
- The run is sixteen updates from two fine steps late instead of twenty from three.

The bench now simulates 48 + 10 + 210 ns against 44 + 255 ns, about 10% less, so it still takes about an hour
of CPU a corner with the cores loaded, against the 30 minutes aimed at (open under ci_time). The first probe
must reach 48 ns because at ss the returned edges still spread by 3 ps at 32 ns (note 1.11). What remains is set
by the RTL and its wrapper: the logic's start in the run (clock gate, bias wait and divider clear, ten updates
or 80 ns, note 1.13) and the four updates before its first move. A wrapper that rests at one position through
reset and loads another would let the probe and the run share one deck and save the second probe and about
60 ns. At ss each deck that starts from a saved state also spends about 5 CPU minutes in dynamic gmin stepping
for its operating point, as the cold decks do for theirs.

In the CI rehearsal of commit e9e0e93 the bench took 71 CPU minutes at tt, 77 at ss, 101 at ss_cold and 106 at
ff. At ff the transistor run alone took 89 minutes of wall time for its 210 ns, about 25 CPU s a ns, so that
corner set CI's length (119 minutes in all).

Three more levers were then measured. The start of the run: with the co-simulation wrapper's host clock at
1 GHz the preset's load reaches the sequencer before the divider clear ends with a bias wait of 2, at all 32
phases of the update clock that tb/test_loop_wrapper.sv tries, so the run tracks from its seventh update and
lasts 193 ns in place of 209. The first probe: at a 10 ps maximum step it took 8.5 minutes of wall time at ss
against 15 at 5 ps, and placed the second probe at P = 195 against 196 at ss, where both put the lock point at
197.3, and at P = 107 against 116 at ff (runs p10_ss and p10_ff against loop_ss and loop_ff, schematic). The
solver: a 10 ns hold deck from the rehearsal's saved state took 4.1 Newton iterations a time point at tt and
6.1 at ff over the same 2247 time points, which is why ff costs 40% more a point; gear integration, abstol
1e-10 and vntol 1e-5 each left ff within 4% of that (hand runs hold_ff_gear, hold_ff_abstol, hold_ff_vntol). With
the first two levers and the spine stand-in of note 7.6, thirty sections in place of twenty, the bench took 78
CPU minutes at tt, 84 at ss (runs loop_tt and loop_ss, both with the 5 ps first probe and other runs beside them).

The cost was then split by block. A 10 ns hold deck at ff from a saved state (P = 107, 5 ps step, 2247 time
points) was run whole and with one block cut out at a time, all side by side under the same load (hand runs
ru_ff/b2_*, schematic of commit f3f3d10). It took 80.7 CPU s whole, 61.0 s without DIV16, 68.2 s without the
spine stand-in, 76.1 s without the clear sequencing of the four divider stages, 78.4 s without the one-shot and
its converter and 77.6 s without the detector. Cutting DIV16, the spine stand-in or the detector left the count
of Newton iterations the same (6.0 a time point at ff against 4.1 at tt), so the cold corners' extra iterations
are spread over the forward path's HBT stages; at -40 C each junction's voltage limit allows a smaller change an
iteration. A device costs about 5 us an iteration as PSP103 through OSDI, 2.8 us as VBIC and 1 us as rsil, and
a plain resistor or capacitor almost nothing (300 of each in one deck, hand runs micro/*). The one clear sequencer of
note 5.6 takes 84 PSP103 devices out of the loop deck.

The time step cannot be traded for the local error: with trtol 1 and a maximum step of 10, 20 or 40 ps, the
same hold deck took 1836 to 1925 time points against 2247 at 5 ps, but read +7.1 ps at the pins against -2.0 ps
(hand runs step/t10, t20 and t40 against step/s5, schematic), so the local error still asks for steps near 5 ps and
misplaces them. ngspice sets trtol to 1 by itself in the loop deck, because it holds XSPICE devices (the
bridges and d_cosim), which is why the run takes about 8% more time points a ns than the probes.

The machine sets the rest. On this session's machine the loop bench took 1570 CPU s at tt and 2411 at ff (runs
base_tt and base_ff of signoff sim, with the same figures as the rehearsal's), where the rehearsal of commit
620a4f0 spent 108.7 CPU minutes at ff and 82.8 a corner on average over the other three: the earlier machine ran
each ngspice about 2.7 to 3.2 times slower. A run that stops four updates after the first reversal would save 21%
at ff and 12% at tt but nothing at ss, whose reversal came at update 14 of 18, and would read the static phase
error over four updates of a limit cycle, so the run keeps its sixteen updates.

**1.11 The probe reads a path that has not settled.** In the loop bench at tt (build/signoff/loop_tt2, commit
63ab3f8, before the line's tap buffers) the probe at 44 ns put the lock point at P = 255.9, and the run's first
update read 16.2 ps early. With the tap buffers the path at tt settles early: a 90 ns probe at P = 224 read
-64.26 ps at 31 ns, -64.62 ps at 43 ns and -64.69 ps from 55 to 90 ns (build/hand/probe_tt, schematic). The
rehearsal's run at tt still started 5.3 ps late where three steps (9 ps) were asked, because the lock point was
extrapolated 21 positions at the interval's mean step (3.03 ps) while the steps near it are 2.5 to 2.9 ps. At ss
the path settles later: in the rehearsal's loop deck without KLU the returned edges in each 4 ns spread by
8.7 ps at 24 ns, 3.1 ps at 32 ns, 1.0 ps at 40 ns and 0.36 ps at 48 ns, and their mean still fell by 1 ps
from 40 to 64 ns (build/hand/ss_noklu). A bench with the first probe at 32 ns read its second probe at ss while
the returned edges still moved by 5 to 10 ps from edge to edge, and put the lock at P = 216.6 where the
rehearsal's run crossed zero near 218.8 (build/signoff/loop_ss_1, build/hand/hold_ss). Fix: the first probe runs
to 48 ns, both probes average every edge of their last 4 ns, and a second probe at the estimate measures the
lock point a step or two away. At tt, with the first probe still at 32 ns (build/signoff/loop_tt_1), the second
probe read -2.23 ps at P = 245 (lock 245.73), and the run from 248 started 5.35 ps late. At ss the two probes as
committed read 23.02 ps at P = 224 (fine step 4.92 ps) and -1.30 ps at P = 219, a lock point at 219.27
(build/hand/probes_ss, schematic). The rehearsal's run without KLU settled near 218 instead, but its errors
were read within 8 ns of each move while the path at ss still relaxed by up to 9 ps after one, so neither
figure is settled to better than a step at ss. That relaxation after a code change is the mux and
interpolator's (notes 2.5 and 3.9), and the run's start at ss carries it too (note 1.14). At ff the first probe read
193.26 ps at P = 224 (fine step 1.864 ps, estimate 120, as the rehearsal's 120.34), and the second read
+11.10 ps at P = 120, a lock point at 113.9 (build/hand/probes_ff, schematic): extrapolated over 104
positions, the line had put the run's start six steps further late than asked.

**1.12 The transistor run at ss aborted in KLU.** In the CI rehearsal of commit 0532cf2 the loop deck at ss
stopped at 248.4 ns of 255 with a time step too small on an HBT of MUX8E (xmuxe.x10.xqbp). The logic had
updated at 248.32 ns and its outputs began to ramp at 248.44 ns, to move P from 217 to 218, a change of one
interpolator weight that leaves both mux trees as they were. The same deck (same preset, logic build and corner)
with KLU removed ran through the move and to its end (255 ns, 4323 CPU s, run build/hand/ss_noklu, schematic).
Cause: a failed solve in KLU at the weight change, and not the mux tail filter, whose device only carried the
solver's report. Fix: the loop decks use ngspice's own solver (note 1.10). The whole loop at ss later stopped the same way without KLU, on a
weight edge due just past a time point (note 1.15), which may have been this abort's cause too.

**1.13 The logic searched in a run from a saved state.** In the loop bench at tt with a bias wait of one
update (build/signoff/loop_tt_1, schematic) the logic jumped from the preset P = 248 to the search's start,
P = 64, at 43.6 ns and came back at 51.6 ns, and the returned clock lost two edges in that window, which the
edge count caught. The wrapper's preset load crosses the register handshake in about seven updates, and with the
bias already up the clock gate opens at once, so the divider clear ended before the load arrived. Fix: the run
waits four updates for the bias, and the bench fails if the logic leaves the preset by over 16 positions. Once
the load arrived the run tracked as the rehearsal's did from the same preset (start 5.35 ps late, four moves
down to P = 244 and a reversal to 245 at -2.40 ps, each update within 0.01 ps of the rehearsal's). The run deck with the four-update wait, started
from the same saved state, tracked from the preset without a search (build/hand/run_tt, schematic, 3253 CPU s
for 210 ns): static phase error -2.85 ps, 16 cycles an update, first correction right, model_error_pct 15.7%.

**1.14 The control pins glitch at the start of a run from a saved state (open).** d_cosim gives its outputs
about 0.15 ns after the start, and until then the bridges leave every select and weight pin undefined, so the
mux trees and the interpolator see a glitch at full supply. At tt the returned clock then lost two edges in the
first 3 ns (build/signoff/loop_tt_1), and at ss it stopped for up to 4.7 ns at a time over the first 11 ns
(build/signoff/loop_ss_1), while the AC couplings of the spine stand-in recovered. Both losses fall before the
divider clear, so no update window counts them, and the ten updates before tracking leave the path time to
settle, but the run does not start from the probe's state undisturbed. Pins held at the preset's levels until
the logic's first output would remove it.

**1.15 The whole loop at ss stopped where a weight's edge fell just past a time point.** The whole loop from its
ramp at ss (bench loop_full) stopped at 239.94 ns with a time step too small on IBUF's HBT (xdut.xibuf.xqp), from
40 ps early (preset P = 190) and from 30 ps late (P = 205) alike (hand run build/h_abort/e40_241 of the loop deck
cut at 241 ns, and signoff sim run build/h_abort/base, schematic). The update edge that crossed at 239.82 ns
carried the weight of the move the position had taken one update before (198 to 197 and 197 to 196), because the
codes follow the position by one update, so a weight pin's bridge was due to start its edge 120 ps later, at
239.9425 ns. The steps sat at the 5 ps maximum from the crossing on, so that edge falls on a time point in exact
arithmetic, and rounding put it 5.29e-22 s after the accepted one. XSPICE merges a breakpoint with a time point
only within 1e-10 of the maximum step (5e-22 s), less than ten units in the last place of the time from 238.4 ns on
(5.29e-23 s each), so ngspice took a step of 5.29e-22 s. No solve of the deck converges over so short a step:
ngspice rejected it, an eighth of it and delmin (5e-23 s), and stopped, and these were the run's only rejected time
points. At every earlier update the weight's edge fell on its time point or just before it. Fix: the loop decks set
minbreak to 5e-5 of the maximum step (0.25 fs at 5 ps), the value ngspice takes without XSPICE, so an edge that
close starts at the next time point, at most one step late. With it the deck from 40 ps early (P = 190) ran to its
end at 407 ns (hand run build/h_abort/fix_e40, schematic, 3498 s) with every time point up to 239.9425 ns equal to
the stopped run's, no rejected time point, and 16 cycles in every update window: it walked up to P = 198, reversed
to 197 with LOCK and then moved between 196 and 197, start error 31.09 ps, 21 held updates, static phase error
-2.48 ps, active power 52.3 mW (figures of the bench's own functions on that run). From 30 ps late (P = 205) the
bench itself ran to its end (signoff sim run build/h_abort/fix_own, schematic, 3692 CPU s), walking down to P = 195
and reversing with LOCK: start error 37.81 ps, 17 held updates, static phase error -3.66 ps, active power 52.3 mW.
The abort of note 1.12 (a weight due 120 ps after an update at 248.32 ns, at ss) has the same signature, so KLU may
not have been its cause.

**1.16 Static phase error read over four updates after the first reversal (R19).** The loop bench took the mean
of the updates after the first reversal of a sixteen-update run. At ss the codes of the CI rehearsal of commit
51e79c7 walked 200 to 195 at TH_RELOCK 2 and back to 196, and the four updates read -6.7 ps, which still carried
the overshoot; the limit cycle that follows at TH_TRACK 4 lasts 16 updates or more. Fix: the transistor run goes
on through LOCK and the first whole limit cycle after it, from a code change to the next change into the same
code in the same direction, and a monitor in the co-simulation wrapper stops the deck two updates after that
change (cuydel/loop_bench.py, rtl/cuydel_loop.sv). The figures of the first runs are listed in this table
(signoff sim of the loop bench, runs in build/runs, schematic, cores loaded by other runs, with the coarse cell
and the mux select drivers as they were before notes 2.7 and 3.13; the CI rehearsal's figures are in README).

| Corner | Cycle | Static phase error | Model's cycle mean | model_error_pct | Updates run | CPU | Run |
|---|---|---|---|---|---|---|---|
| tt | 248 and 247, 8 updates each | +0.70 ps | +0.75 ps | 0.46 % | 34 | 51.7 min | loop_tt_a |
| ff | 112 and 111, 8 updates each | +1.87 ps | +1.62 ps | 3.12 % | 32 | 79.1 min | loop_ff_a |
| ss | 196 and 197, 8 updates each | -3.25 ps | -5.73 ps | 14.67 % | 38 | 54.6 min | loop_ss_b |
| ss_cold | 290 and 291, 8 updates each | +0.05 ps | -0.31 ps | 3.18 % | 38 | 76.5 min | loop_ss_cold_b |
The first run at ss (loop_ss_a) stopped at 261.94 ns of its deck with a time step too small in IBUF's input HBT,
which is note 1.15; the runs at ss above had minbreak set. The cost is the open side of the fix. A whole cycle
is 128 ns at 2.0 GHz on top of the logic's start and the approach, so the run is about 300 ns where it was 194,
and the bench takes 52 CPU minutes at tt and 79 at ff against 26 and 40 before (note 1.10). No bench run of
the loop can then stay within 30 CPU minutes at ff on this machine, so CI's time stays open under ci_time.

**1.17 No loop bench run with a whole transistor cycle fits 30 CPU minutes (R21, out of reach here).** The CI
rehearsal of commit 6d57078 took 401.9 CPU minutes, 256.5 of them in the loop bench (80.3 at ss_cold, 76.0 at
ff), against 30 a run and 240 in all. 24 ns of the loop deck at tt from the hold probe's state were run by hand
with ngspice's rusage (hand runs build/h_cpu, schematic). At the 5 ps maximum step the deck took 5402 time
points and 22744 Newton iterations in 200 s, 73% of it in the devices' load, so the cost is the device count
times the time points, and the time points are set by the maximum step. The levers are listed in this table,
with the phase error at the pins over the last 8 periods.

| Option | Time points | Iterations | CPU | Phase error at the pins | Run |
|---|---|---|---|---|---|
| trap, 5 ps maximum step (the bench) | 5402 | 22744 | 201 s | +4.77 ps | s5 |
| trap, maximum step 2 ps (the .tran step) | 12588 | 46452 | 376 s | +1.51 ps | s0 |
| trap, 10 ps | 3707 | 17734 | 154 s | +12.95 ps | s10 |
| trap, 20 ps | 3795 | 18457 | 131 s | +19.26 ps | s20 |
| gear order 2, 5 ps | 6073 | 25434 | 222 s | +13.47 ps | gear |
| trap, 5 ps, reltol 2e-3 | 5390 | 22121 | 175 s, run alone | +4.82 ps | r2 |

A longer step moves the path's delay by several fine steps, gear costs more and is further off, and reltol
saves 3% of the iterations (the rest of its CPU gain is the idle machine it ran on). KLU and a longer step were
measured before with the same result (note 1.10). The run itself cannot be shortened enough either. The logic's
start from a saved state takes 56 ns (gate, bias wait and divider clear), the approach to LOCK from two steps late
40 to 80 ns, the first change after LOCK up to 32 ns and the cycle 128 ns (192 for three codes), about 260 to
390 ns at 8 to 12 CPU s a ns. A separate cycle bench started at the lock estimate saves only the approach's two
steps, so the longest run stays near 45 CPU minutes at ff and the sum grows by its probes. With TH_TRACK 4 and 16
periods an update, no bench that shows a whole limit cycle on transistors holds 30 CPU minutes at ff on this
machine, and CI's time stays open under ci_time with these figures.

**1.18 The CI of commit 5e1ee02 did not finish within 7200 s.** Its spec check of signoff/cuydel.toml alone
took 6376 s, and signoff/detector.toml ran after it. In the rehearsal of commit c333ff1 the loop bench at ff set
that length: 95 minutes from its start, of which 5 went to the model's block decks, 10 to the first probe, 2.5 to
the second and 77 to the transistor run of 325 ns. The planted faults then took 13.5 minutes, because the model
bench ran its decks one after another at each corner, and signoff/detector.toml 4 more. A 2 ns run of the loop
deck at ff from a saved state took 490 time points and 2964 Newton iterations, 74% of its time in the devices'
load (about 850 PSP transistors, 420 HBTs and 600 rsil), so the run's length and the device count set its cost.
Neither the extracted detector's capacitors nor its dummy devices, a sine clock, or d_cosim moved it by more than
the run-to-run spread (hand runs, extracted). Fixes that change no figure:

- The model's block decks run side by side, and in the loop bench beside the probes and the transistor run. The
  model bench at tt then read every figure as before with 189 against 283 deck CPU seconds (signoff sim run
  build/signoff/cuydel.sim.model against build/runs/rv_model_tt).
- The loop decks solve with KLU and rshunt = 1e12 ohm, which gives every node the diagonal element that KLU needs
  for the .ic lines (note 1.12 saw KLU without it stop at ss). The 2 ns run took 23.9 against 28.3 s of transient
  on the same time points and iterations, and the loop bench printed every figure as before at every corner,
  with 11% (ff) to 18% (tt) less CPU: 3931, 3731, 4191 and 4838 s at tt, ss, ss_cold and ff against 4770, 4400,
  4967 and 5465 s (signoff sim runs klu_loop_CORNER in worktrees beside the project, nine runs sharing the 8
  cores, against build/runs/ext_loop_CORNER; extracted detector).
- The model's fixed and detector decks, which hold the extracted detector, run KLU with the same rshunt, which
  its floating metal pieces need. The detector bench ran 2.4 times faster so with the same offset, but in the CI
  rehearsal of commit 3945202 its mismatch sample 19 at ss found no operating point with KLU and read 1.2175 ps
  without it (hand run of the same deck), so the detector bench keeps ngspice's own solver.
- That rehearsal took 70 min 25 s and 441.3 CPU minutes, the loop bench 223.2 (64.3 at ff).
- The noise bench stops at the first failed operating point (note 9.17), and .ci/run signs off its
  configurations side by side.

The loop bench at ff still takes about an hour of CPU, so ci_time stays open (note 1.17).

## 2. Coarse line (cml_delay, cml_buf)

**2.1 One slow stage per cell multiplied pulse-width error.** A single RC stage with Td about 70 ps does not
settle within the 250 ps half period. With a 1 ps pulse-width error at the input, tap 15 read 60.4% at tt; at ss
the clock was lost by tap 15, and with mismatch (ss, seed 1) tap 7 read 14%. Fix: three stages at part current
(same 0.7 to 0.8 mA), and notes 2.2 and 2.3.

**2.2 Settled stages still failed at ss with mismatch.** The kit gives every npn13G2 a 10% area spread whatever
its size, so each stage's offset became a timing error carried down the DC-coupled line (tap 15: 41 to 79% over
four seeds at ss). Split tails joined by cap_cmim were tried: the pair's duty follows its tail ratio and the duty
loop rang across sixteen cells. Fix: the output stage of every cell is AC-coupled (74 fF, 2.5 kohm, 0.19 ns),
biased from a one-unit replica of the stage common mode. Tap 15 then reads 49.3 to 51.6% at ss and ff over four
seeds with a 1 ps input error.

**2.3 DC-coupled line had no operating point.** Thirty-four DC-coupled high-gain stages sat at a metastable
point. Fix: the AC coupling of note 2.2 limits a DC-coupled run to five stages.

**2.4 Corner spread of Td beyond the plan.** rsil has a tc1 of 3100 ppm/K and 14% process spread, so every
rsil-loaded delay is an RC that moves about 2.8 to 1 between ss and ff. The stage capacitors were cut from 4.3 to
2.9 fF for Td near 55 ps at ff: 55.5 ps at ff (range 831.4 ps at 2.0 GHz, line bench, run
build/signoff/line_ff_5) and 156.5 ps at ss (mean step 4.88 ps, run build/signoff/line_ss_1). The fine
step at ss is then held by the interpolator's law (note 3.10).

**2.5 Steps at interval boundaries were the mux trees loading the line.** The last sweep at ss departed at
P = 224, 256, 320, 352, 388, 416 and 448 by 8 to 27 ps. P = 254 to 258, 222 to 226 and 414 to 418 were held for
16 periods each at ss with the delay of every output edge printed (runs build/hand/diag_ss_*_2). At each
boundary position the output moved from edge to edge by up to 27 ps and died out over about 12 periods, then
stayed off by 6 to 10 ps: 415 to 417 rose by 15.4 ps and 223 to 225 by -1.0 ps, against about 5.4 ps for two
steps. Probing taps 11 to 13 showed the line itself move: at P = 416 the even tree's s0 changes (its side empty)
and taps 11, 12 and 13 moved by 11.3, 10.3 and 9.1 ps, with the odd mux output beside them. A mux input pair
loads its tap differently when selected and when deselected (cell delay 160.8 against 155.2 ps at ss, a
two-cell bench, build/hand/load), and the select change kicked the taps, a step that rang through the
AC-coupled cells. So it was neither the interpolator's idle pair nor a decaying glitch alone: both the static
offset and the transient reached the active side through the line. Fix: every tap drives the mux trees through
a buffer of its own (cml_tap in coarse_line.sp, 0.2 mA, input pair always on); the cell's output stage drops to
0.2 mA because it no longer drives the tap wire. After it, 415 to 417 rose 5.7 ps and 223 to 225 6.8 ps
(run build/hand/diag_ss_414_2_buf and diag_ss_222_2_buf), and the rest of the transient was note 3.9.

**2.6 A start at ss takes over 20 periods to settle.** At P = 0 the delay still moved 0.3 ps a period after
19 periods (run build/hand/plan_ss_2_0_66_u), inside the 0.2 ps that the line bench asks of two edges. The
line benches hold the first position of a deck for 20 periods at ss (21 at 2.0 GHz), a 16-period warm-up
and the hold, after which P = 0 and P = 222 move by less than the 0.2 ps a period that the bench allows (run
build/signoff/line_ss_13). At ff both ends settle within 8 periods and are held for 14 (15 at 2.0 GHz). Deep
positions start more slowly at 2.0 GHz: a deck that started at P = 444 still moved 1.5 ps a period after 20
periods (hand run build/ana/runs/B_10p), because of the ring of note 3.11, so no deck starts there.

**2.7 Range at 1.6 GHz, ff, 11 ps short.** With the four-stage cell of note 3.12 the line16 bench read 788.8 ps at
ff (at least 800), because Td at ff is about 5% shorter at 1.6 GHz than at 2.0 GHz (note 3.10). Td was lengthened
by widening one pair of stage loads at the same 1.5 kohm, so that only the rsil's own capacitance grows. That
capacitance does not follow the resistor's corners, so the added delay is about twice as long at ss as at ff,
against 2.8 times for the whole cell. Four loads were compared in a chain deck like that of note 3.12 (2.0 GHz,
one input edge displaced by 5 ps, peak at tap 14). The figures are listed in this table (hand runs in the run
folder h_td/imp and signoff sim runs in h_td, schematic).

| Loads widened | Td at ss | Td at ff | Peak at tap 14, ss | Range, line16 at ff | Run |
|---|---|---|---|---|---|
| none (before) | 155.4 ps | 54.7 ps | 3.76 ps | 788.8 ps | imp/w060 |
| output stage, 0.6 to 0.71 um | 158.1 ps | 56.1 ps | 4.26 ps | 808.8 ps | imp/w071, C_line16_ff |
| first stage, 1 to 1.08 um | 158.3 ps | 56.2 ps | 4.23 ps | not run | imp/s1 |
| second stage, 1 to 1.08 um (kept) | 158.3 ps | 56.1 ps | 4.01 ps | 808.7 ps | imp/s2, D_line16_ff |
| third stage, 1 to 1.08 um | 157.3 ps | 55.2 ps | 3.67 ps | not run | imp/s3 |

The third stage's load adds four times as much delay at ss as at ff, so it would cost the fine step at ss most. The
other three give the same Td, and the second stage's load adds half the ring that the output's or the first stage's
adds. The output load would leave 0.014 ps more of the fine step at 2.0 GHz (5.973 against 5.987 ps, first deck by
hand at a 5 ps step, h_td/d0/C_d0_s5). This deck reads 3.76 ps for the cell before against 4.4 ps in note 3.12's
deck, so only its own rows compare. In every variant the displaced edge shrinks along the line and tap 14 is within
0.2 ps of its place from the fifth period after it, so the ring of note 3.12 has not come back. The kept cell was
run through the benches that hold the line (signoff sim at the bench's settings unless a hand run is named,
schematic).

| Bench and corner | Figure | Kept cell | Run |
|---|---|---|---|
| line16, ff, 1.6 GHz | range | 808.7 ps, met (at least 800) | h_td/D_line16_ff |
| line, ff, 2.0 GHz | range | 839.7 ps, met | h_td/D_line_ff |
| line16, ss, 1.6 GHz | largest fine step, 156 positions settled | 5.706 ps, ratio 1.154, met | h_td/D_line16_ss |
| line, ss, first deck by hand, 5 ps | largest step, none unsettled | 5.987 ps at P = 51 (before 5.765 ps at P = 53) | h_td/d0/D_d0_s5, base_d0_s5 |
| handover, ss | shortest pulse, periods that lost or gained an edge | 45.89 %, 0, met | h_td/D_handover_ss |
| handover, tt and ff | the same | 48.84 and 49.15 %, 0, met | h_td/D_handover_tt and D_handover_ff |
| taps, ss, 4 mismatch samples | duty cycle at tap 15 | 48.31 to 51.87 %, met | h_td/D_taps_ss |
| taps, ff, 4 mismatch samples | duty cycle at tap 15 | 49.69 to 50.30 %, met | h_td/D_taps_ff |

In the first deck the largest step at 2.0 GHz, ss, is now within 0.013 ps of the 6 ps limit. The steps in the
middle of an interval grow by about twice the rise of Td at ss (3.9% against 1.9%), because the taps are further
apart in phase, so any further range must come from the interpolator's law rather than from the cell. The whole
coverage at ss, 2.0 GHz, was not run (the boundary ring of note 3.12 is still open), nor the loop and model benches
with this cell.

## 3. Mux and interpolator

**3.1 Complementary steering on one gate.** An NMOS to the odd pair and a PMOS to the even pair on the same wo
hung every unit node on the even tail: ratio 1.83 at tt. Fix: NMOS switches on both sides, the even one from a
minimum inverter.

**3.2 Pairs in high injection.** Nx = 1 pairs at 1.9 mA ran past peak fT, so delay followed weight (ratio 1.41 to
1.57). Fix: Nx = 3 pairs.

**3.3 Narrow switches starved the unit tails** (0.25 V of drain, 0.16 V at ss_cold). Fix: 1 um switches in two
fingers.

**3.4 Ramp capacitor.** 0.07 pF a side switched the pairs abruptly (ratio 1.42); 0.18 to 0.25 pF grew the early
steps (1.29 to 1.35). Fix: 0.12 pF each way, ratio 1.14 to 1.25 over the corners.

**3.5 Output swing over 350 mV at ff** with bias_gen. Fix: 210 ohm loads.

**3.6 mux2 swing and tail headroom at ss_cold** (225 mV, tail at 0.31 V). Fix: 670 ohm loads and 12 um switches.

**3.7 Idle pairs with floating emitters.** A side of the interpolator with no unit, and a deselected mux
pair, left their emitters floating: the pair charged them at every edge of its input, like a peak detector, for
about 8 ns at ss (te rose from 0.98 to 1.18 V at P = 416, run build/hand/diag_ss_414_2). Fix: a keep-alive of
about 3 uA at ss (0.15/2 um on vbn) on each side of the interpolator (1/12 of a unit, so the boundary step is
about 1.16 units) and on each pair of every mux2 (1.6% of its tail). It did not by itself remove the boundary
departures (note 2.5).

**3.8 Slow select edges made it worse (not kept).** Driving both switch gates from weak inverters (ramps of
several ns at ss) to soften the select kick turned the transient into a drift of the other side by up to 10 ps
over 20 ns (run build/hand/diag_ss_414_2_slow). The fast select was kept.

**3.9 A select change reached the other tree through vbn.** With the taps buffered, the active side still moved
by up to 3 ps for about 12 periods after the idle tree's select change. A 2.4 pF capacitor on the bench's vbn
removed it (settled within 0.1 ps after 8 periods, run build/hand/diag_ss_414_2_bufdecap): the tail's drain
kicks the shared gate line through Cgd. Fix: each mux2 filters its own tail gate (2 kohm of rsil and 170 fF).

**3.10 The interpolation law at ss (attempts on range at ff against fine step at ss).** With Td 156 ps at ss the
taps are 112 degrees apart at 2.0 GHz and the pairs' currents are nearly sinusoidal, so equal units step
unevenly: 3.4 ps at the ends of an interval against 6.7 ps in its middle. The units were then graded against
the law measured over intervals 0 and 1 at both frequencies (shares 1.16 and 1.33 at the ends, 0.88 in the
middle, symmetric so that odd intervals reverse them exactly), weighted 0.3 to 2.0 GHz and 0.7 to 1.6 GHz,
where the predicted worst ratio of both is least (1.19). The attempts are listed in this table; figures are
the line bench's at ss (range at ff), schematic.

| Attempt | Largest step, 2.0 GHz | Largest step, 1.6 GHz | Range at ff | Run |
|---|---|---|---|---|
| 1. Equal units, Td 55.5 ps at ff | 6.70 ps, mean 4.89 (ratio 1.37), P = 0 to 66 | 5.43 ps, mean 4.95 (ratio 1.10), P = 0 to 66 | 831.6 ps | build/hand/plan_ss_2_0_66_u and plan_ss_1.6_0_66_u; build/signoff/line_ff_ends4 |
| 2. Graded shares | 5.85 ps, mean 4.88 (ratio 1.20), the 97 settled steps of CI's positions | 5.90 ps, mean 4.95 (ratio 1.19), every CI position settled | 831.4 ps at 2.0 GHz, 790.6 ps at 1.6 GHz | build/signoff/line_ss_1 (3-period holds, note 9.7); build/hand/line16_ss_3; build/signoff/line_ff_5 and line16_ff_5 |
| 2, two-deck bench | 5.83 ps, mean 4.89 (ratio 1.19), no figure printed: P = 66 unsettled | 6.08 ps, mean 4.96 (ratio 1.23), at P = 416 | 831.3 ps at 2.0 GHz, 790.6 ps at 1.6 GHz | build/signoff/line_ss_10, line16_ss_10, line_ff_10 and line16_ff_10 |
| 3. Keep-alive halved (a thirty-second of a unit) | 5.85 ps, mean 4.89 (ratio 1.20), at P = 51 | 5.71 ps, mean 4.96 (ratio 1.15), at P = 416 | 831.4 ps at 2.0 GHz, 790.7 ps at 1.6 GHz | build/signoff/line_ss_13, line16_ss_11, line_ff_11 and line16_ff_11 |

After attempt 2 the largest steps at 1.6 GHz were the boundary steps from b - 1 to b (5.6 to 6.1 ps, against
4.9 ps from b to b + 1). At that step the side that empties keeps only its keep-alive, and its select moves
two taps later, so the keep-alive current pulls the output by about a sixth of a unit (note 3.7). Attempt 3
halved the keep-alive (w = 0.15 um, l = 4 um in interp.sp). Every boundary step from b - 1 to b fell by 0.36 to
0.38 ps at 1.6 GHz and by 0.15 to 0.65 ps at 2.0 GHz, the step from b to b + 1 rose by less than 0.1 ps, and the
steps inside an interval moved by less than 0.02 ps. The select steps settled within the same holds as
before.

The range at 1.6 GHz missed: at ff the cells are 5% faster at 1.6 GHz than at 2.0 GHz (Td 52.8 against 55.5 ps),
while at ss Td is 158.5 ps at 1.6 GHz. For 800 ps at ff, 1.6 GHz, Td must rise by about 1.5%. The fine step at ss
would then grow by the same 1.5%: about 5.8 ps at 1.6 GHz, and 5.9 ps at 2.0 GHz, where the middle of an interval
sets it. That change to cml_delay has not been run. With the four-stage cell of note 3.12 the range fell to 788.8
ps, and the cell's second-stage loads were widened for 808.7 ps (note 2.7). The largest fine step at ss is then
5.71 ps at 1.6 GHz and 5.99 ps at 2.0 GHz (first deck by hand at a 5 ps step).

**3.11 Select changes ring through the line at 2.0 GHz, ss.** In the CI rehearsal of commit 0532cf2 the line
bench at ss, 2.0 GHz, left P = 256, 288, 352, 384, 385, 416 and 448 unsettled: every boundary from 256 up,
and the position after 384. At the end of their 10-period holds the output still moved by 1 to 5 ps from one
period to the next. P = 384 was then held for 40 periods with the taps, the mux outputs and vbn written out
(hand run build/ana/runs/D_probe384, ss, 2.0 GHz, 10 ps step). When the odd tree's select moved from tap 11
to tap 13, vbn fell by 1.0 mV for one period. Every tap from t9 to t14 then moved early and late by turns for
about 10 periods, by 0.8 ps at t9 and 2.2 ps at t14, although none of them was switched. The even mux
output, which carried the whole weight, moved by up to 3 ps, and the output followed it. The output came
within 0.05 ps of its final value 15 periods after the change and stayed there. At 1.6 GHz the same
boundaries settle within 11 periods (run build/signoff/line16_ss_10), and at 2.0 GHz the boundaries up to 192
within 10.

So the settle decays, and it ends within one update of the logic (16 periods). The unsettled positions were a
bench matter: the 2.0 GHz bench now holds a select step for 16 periods, and every boundary settles (runs
build/signoff/line_ss_10 and line_ss_13). A jump of 30 units, which moves no select, rings in the same way at
the later boundaries (P = 446 still moved by 0.9 ps a period 12 periods after the jump, run line_ss_12), so
the 2.0 GHz bench holds its lead-ins for 16 periods. The ring itself is a property of the circuit and is left
open. For about one update after every carry at 2.0 GHz, ss, the output moves by up to 3 ps from period to
period, which the detector sees as jitter. The select edge reaches the line through the shared vbn (here the bench's stand-in
for bias_gen), and the disturbance grows along the line.

The ring is a glitch in the product clock, so the line benches were put back to the full coverage (P = 0..66,
every boundary +-2 and P = 445..479) with a select step held 10 periods, as in the rehearsal: a line that still
moves by more than 0.2 ps a period after that fails its position. At 1.6 GHz every one of the 156 positions
settles and the largest step is 5.73 ps (build/signoff/line16_ss_full, ss, schematic). At 2.0 GHz 39 positions
fail (build/signoff/line_ss_full): the boundaries 256, 288, 352, 384 and 416 with 353 and 417, and every
position from 447 to 479, which keep moving after the select change at 448 for the whole 150 periods of the
top run. Whether the top run's motion is the ring of the deepest taps or the 10 ps time step has not been
separated yet (open). The bench's tail bias stand-in (one unit diode at 100 uA) has four times the output
impedance of bias_gen's vbn (four unit diodes at 400 uA), so it could have made the select's kick on vbn larger
than the product's. With a stand-in of four unit diodes at 400 uA the same bench at ss left 40 positions
unsettled, the same boundaries and P = 447 to 479 (signoff sim of the line bench, run line_stiff_ss, schematic),
so the ring does not come through the stand-in's impedance, and the stand-in was kept. The spine stand-in's ring
at ss (note 7.6) came from stages that did not settle within a half period; the line's cells at ss, with Td near
156 ps, are the next suspect.

**3.12 The coarse cell rang at ss, 2.0 GHz, and the 10 ps step moved the top run.** The third deck of the line
bench's coverage (P = 317..322, 349..354, 381..386, 413..418 and 445..479) was rerun by hand at ss, 2.0 GHz, with
a 10 ps and a 5 ps maximum time step and nothing else changed. The unsettled positions of both runs are listed in
this table (hand runs in the run folder h_line, schematic).

| Largest time step | Unsettled positions | CPU time | Run |
|---|---|---|---|
| 10 ps | 37: 352, 353, 384, 416, 417, 447, 448 and 450 to 479 | 272.5 s | h_line/d2_s10 |
| 5 ps | 5: 352, 353, 384, 416 and 448 | 455.3 s | h_line/d2_s5 |

The motion of the top run is the 10 ps time step. At 5 ps the last two edges of every position from 449 to 479
agree within 0.01 to 0.15 ps, and at 10 ps within 0.11 to 0.48 ps, over 0.2 ps at 30 of them. The boundaries ring
alike at both steps (P = 352 moved by 4.9 ps two periods before the end of its hold and by 1.5 to 1.7 ps in its
last period, in either run), so the boundary ring is the circuit's. The second deck at 5 ps left 256 and 288
unsettled (h_line/d1_s5, 350.9 CPU s). Note that at 5 ps the output crossed zero twice in the first period after
the lead-in jump from 386 to 413 (27 units at once), where it stalled near zero for about 100 ps. The bench
refuses a deck with an extra output edge, so this deck was reduced with that crossing dropped. The bench at 5 ps
would fail the third deck on that edge count, although the jump is not measured.

The ring was then found in the coarse line alone. A chain deck held two copies of the input buffer, the sixteen
cells with their tap buffers and one cml_delay as the load on every tap, each copy with its own bias stand-in, and
displaced one input rising edge of one copy by 5 ps. At ss the displacement grew to 20.1 ps at tap 14 and
alternated in sign for about ten periods, a growth of 1.11 a cell, while at ff it shrank to 2.2 ps and was gone
within two periods (h_line/imp_ss and imp_ff, schematic). At ss the stages did not settle within the half period:
the second stage reached a differential peak of 164 mV and the output stage's base 123 mV, and both were still
moving when the next input edge arrived (h_line/probe_ss). A select change kicks vbn by about a millivolt (note
3.11), which moves every cell a little, and the deeper taps then ring for longer than a hold. The kick is only the
start, so the fix is in the cell.

The cell variants tried are listed in this table. Figures come from the chain deck at 2.0 GHz, with Td the mean
tap spacing from tap 0 to 15 and the peak the largest excursion at tap 14 after the 5 ps displacement at ss
(schematic, runs h_line/imp_NAME_ss and imp_NAME_ff).

| Cell | Td at ss | Td at ff | Peak at tap 14, ss | Growth a cell, ss | Run |
|---|---|---|---|---|---|
| Three stages, 2.9 fF across the first two loads (before) | 156.1 ps | 55.4 ps | 20.1 ps | 1.11 | imp_ss, imp_ff |
| Coupling capacitors doubled (150 fF) | 162.7 ps | not run | 47.0 ps | 1.18 | imp_e1 |
| Coupling capacitors halved (37 fF) | 149.0 ps | not run | 8.6 ps | 1.05 | imp_e2 |
| Base resistors halved (1.25 kohm) | 139.3 ps | 47.4 ps | 7.0 ps | 1.03 | imp_e3, imp_e3ff |
| Base resistors halved, 3.8 fF across the loads | 146.5 ps | 50.2 ps | 11.4 ps | 1.07 | imp_A |
| Narrow loads (0.5 um rsil) | 121.4 ps | 39.0 ps | 4.6 ps | 1.00 | imp_H |
| Narrow loads, 7.3 fF across the loads | 160.8 ps | 54.4 ps | 43.8 ps | 1.18 | imp_I |
| Four stages, no capacitor across the loads | 166.5 ps | 60.7 ps | 7.7 ps | 1.03 | imp_G |
| Four stages, narrow output load (0.5 um) | 153.1 ps | 53.6 ps | 4.3 ps | 0.99 | imp_L |
| Four stages, output load 0.6 um wide (kept) | 155.4 ps | 54.7 ps | 4.4 ps | 0.99 | imp_P |

A stronger coupling high-pass damped the ring but shortened Td at ff by as much as at ss, and every way of putting
the delay back in capacitance brought the ring back. Td at ss is 2.7 to 3.1 times Td at ff in every variant, so
the range row keeps Td at ss above about 150 ps, and three stages cannot settle there. Four stages with no
capacitor across the loads (each pole set by its own rsil and the next pair) settle at ss with the same Td. The
output stage's load was narrowed to 0.6 um (1.5 kohm, l = 129 um) to bring Td at ff back to 54.7 ps. The cell
draws 0.2 mA more, an estimated 5.8 mW for the sixteen cells at tt (not yet measured in the loop bench).

The kept cell was run through the benches that hold the line, at the bench's own settings unless a time step is
named. The results are listed in this table (signoff sim or hand runs in the run folder h_line, schematic).

| Bench and corner | Figure | Kept cell | Run |
|---|---|---|---|
| line, ff, 2.0 GHz | range | 818.7 ps, met (at least 800) | h_line/P_line_ff |
| line16, ss, 1.6 GHz | largest fine step, 156 positions settled | 5.761 ps, ratio 1.19, met | h_line/P_line16_ss |
| handover, ss | shortest pulse, periods that lost or gained an edge | 46.13 %, 0, met | h_line/P_handover_ss |
| taps, ss, 4 mismatch samples | duty cycle at tap 15 | 48.35 to 51.83 %, met | h_line/P_taps_ss |
| taps, ff, 4 mismatch samples | duty cycle at tap 15 | 49.65 to 50.30 %, met | h_line/P_taps_ff |
| line, ss, first deck by hand, 5 ps | unsettled positions | none, largest step 5.77 ps (P = 53) | h_line/P_d0_s5 |
| line, ss, second deck by hand, 5 ps | unsettled positions (before: 256 and 288) | none, largest step 4.77 ps | h_line/P_d1_s5 |
| line, ss, third deck by hand, 5 ps | unsettled positions (before: 352, 353, 384, 416 and 448) | 352, largest step 5.04 ps | h_line/P_d2_s5 |
| line, ss, whole coverage, 10 ps (the bench) | unsettled positions | 22: 258, 286, 287, 289, 290, 318, 319, 321, 350 to 354, 382, 383, 385, 386 and 414 to 418 | h_line/P_line_ss |

The boundary ring is smaller but not gone. At 5 ps the boundaries still move by up to 1.2 ps a period five periods
after the select change, and P = 352 moved by 0.27 ps in the last period of its hold, where the row allows 0.2 ps.
At the bench's 10 ps step the kept cell leaves 22 positions unsettled, all of which but P = 352 settle at 5 ps (P
= 318 moved by 0.04 ps in its last period), while the top run now settles. The 10 ps step by itself moves the
output by more than 0.2 ps a period at positions that change with the circuit, so the row can be judged only at 5
ps, and at 5 ps the bench refuses the third deck on the extra edge after the jump from 386 to 413.

P = 352 was then held for 20 periods with the taps, the mux outputs and vbn written out (h_line/Q352, ss, 5 ps,
schematic), and again with vbn held by a source at its mean of 845.0 mV (h_line/Q352fix). In both runs the even
mux output, which carried no unit at that moment, took up its new tap over five periods: its edges moved by 148 ps
in the first period and by a further 21, 8.7, 4.0 and 1.7 ps in the next four. The output moved by 2.7 and 1.9 ps
and then by up to 0.69 ps a period, and was within 0.2 ps from the tenth period after the change. With vbn held
its late motion was at most 0.48 ps and within 0.2 ps from the seventh period. So the rest of the ring comes from
the select's kick on vbn, passed on by the odd mux path that carries the weight, and from the slow settling of the
newly selected even path, which reaches the output through the keep-alive (the kick on vbn is mended in note 3.13). The
range at 1.6 GHz, ff, which was already short (note 3.10), is 788.8 ps against 790.7 ps before (line16 bench,
h_line/P_line16_ff, schematic), still open.

In the CI rehearsal of commit 51e79c7 the line bench with the kept cell left the same 22 positions unsettled at ss
and read 818.7 ps of range at ff. The loop with the kept cell met every row at every corner, but its model
agreement fell to 14.6% at tt and 18.6% at ss_cold against 4.5% and 12.9% with the three-stage cell (limit 20%),
and its active power at tt rose from 76.2 to 82.3 mW. The model's line is still fitted to the probe's mean fine
step, so the loss of agreement may come from the steps near the lock point; it has not been traced yet (open).

**3.13 A select change left the mux tail without a path.** With the four-stage cell P = 352 still moved by 0.28 ps
in the last period of its hold at ss, 2.0 GHz, 5 ps (hand deck of P = 349..353 with the mux outputs, the tails and
their gate lines written out, h_ring/hand/base, schematic). In the period after the even tree's select change vbn
fell by 1.0 mV on average, the gate line of a first-level cell dipped by 17 mV and that of a second-level cell by
2.6 mV, and the second-level tail's drain fell from 0.46 to 0.35 V. Each switch gate was driven by the select or
by a minimum inverter, so near the crossing both gates sat near vdd/2 with the switches' sources at 0.46 V and
neither switch conducted. The tail pulled its drain down, and the charge reached vbn through the bias filter of
each of the six cells that switch. The odd tree, which carried the whole weight, then moved by up to 0.57 ps from
one period to the next, and the output followed it. The even tree's own slow take-up of its new tap (note 3.12)
hardly reaches the output.

Fix: every switch gate of cml_mux2 is driven by an inverter with a fast rise (2 um PMOS) and a slow fall (0.3/0.6
um NMOS), and the select's own inverter has a 1 um pull-down. The incoming gate passes 0.9 V 180 ps after the
select edge and the outgoing one 260 ps after it, so the tail always has a path. Its drain then stays above 0.41
V, the first-level gate line moves by 0.5 mV, vbn by no more than the clock's ripple, and P = 352 moved by 0.09 ps
in the last period of its hold (h_ring/hand/v2). The drivers tried are listed in this table (same hand deck, ss,
2.0 GHz, 5 ps, schematic).

| Switch gate drive | vbn, mean over the period after the change | P = 352, last period of its hold | Run |
|---|---|---|---|
| The select and a minimum inverter (before) | -1.04 mV | 0.28 ps | hand/base |
| Skewed inverters, 0.15/0.5 um pull-down | +0.06 mV | 0.07 ps | hand/mbb1 |
| Skewed inverters, 0.3/0.13 um pull-down | -0.11 mV, a second-level tail's drain still fell to 0.20 V on a rising select | 0.13 ps | hand/mbb3 |
| Cross-coupled NAND gates | no operating point | none | hand/nand |
| Skewed inverters, 0.15/0.3 um pull-down, 1 um select pull-down | +0.05 mV | 0.09 ps | hand/mbb5 |
| Skewed inverters, 0.3/0.6 um pull-down, 1 um select pull-down (kept) | +0.05 mV | 0.09 ps | hand/v2 |

The 0.15/0.3 um pull-down passed this deck, but the line bench's third deck then found no operating point at its
first position, P = 317 (h_ring/L1_s5 and hand/op317_new). The kept 0.3/0.6 um devices, of the same ratio, found
it there and at the other decks' first positions, P = 0 and 93 (hand/op317_v2, op0_v2, op93_v2). So the line
deck's operating point is fragile against small changes of the circuit, and a new block should be tried at every
deck's start before a whole run.

At 5 ps the bench had refused the third deck on an extra output edge after the lead-in jump from 386 to 413
(note 3.12). A lead-in jump is now walked, at most 9 units a step and 2 periods apart, which stays inside the
15-unit moves that the handover bench checks at eight phases of the clock, and the lead-in's 16 periods follow the
last step. The line bench at 5 ps then ran all three decks. With the kept driver it settled P = 352 and 384 but
left 416 and 448 unsettled, by 0.22 and 0.27 ps, which the old driver had passed by 0.18 and 0.16 ps (L2_s5 and
L0_s5 in the table below). At these two boundaries only s0 moves. P = 413..417 was held by hand with taps 12 to 15
written out (h_ring/hand/p416, ss, 5 ps, schematic). Four to six periods after the change the taps, which no
select touches, moved together by 0.2 to 0.4 ps from period to period, and the odd tree, which carried the
weight, by up to 0.56 ps. s0 drove all four first-level cells, so a select change switched pairs on eight taps at
once, from tap 0 up, and the disturbance took those periods to run down the line to the deep taps.

A select decode in mux8 was tried (three inverters, four NOR3 and two NOR2 gates), which gives s0 only to the
first-level cell on the selected path and s1 only to the second-level cell on it, the others holding their first
input. In the same hand deck P = 416 then moved by 0.01 ps in the last period of its hold, and the odd tree by at
most 0.04 ps a period from the third period on (hand/p416d). It was not kept. The line and line16 benches at ss
found no operating point at the third deck's first position, P = 317 (L3_s5 and L16d_ss), and the deselected
cells, which now hold other taps, changed the feed-through of the idle pairs: the delay in interval 12 moved by
about 3 ps, and the largest step of the first two decks rose from 5.78 to 5.93 ps (P = 50, L3_s5 against
L2_s5). So P = 416 and 448 are left unsettled at ss, 2.0 GHz (open), and the fine step row prints no figure. The
cause is in the tree's first level, and a decode that finds its operating point and keeps the idle pairs'
feed-through the same is the next step.

The results are listed in this table (signoff sim runs in the run folder h_ring, schematic).

| Bench and corner | Circuit | Figure | Result | Run |
|---|---|---|---|---|
| line, ss, 5 ps | before (the select and a minimum inverter) | unsettled positions, CPU | 1 of 156 (P = 352), 1797.8 s | L0_s5 |
| line, ss, 5 ps | kept driver | unsettled positions, CPU | 2 of 156 (P = 416 and 448), 1945.3 s | L2_s5 |
| line16, ss | kept driver | largest step, unsettled, CPU | 5.776 ps (ratio 1.19), 0 of 156, 1117.4 s | L16_ss |
| handover, ss | kept driver | shortest pulse, bad periods | 46.48 %, 0 | H2_ss |
| handover, ff | kept driver | shortest pulse, bad periods | 48.88 %, 0 | H2_ff |
| handover, ss | kept driver and the decode (not kept) | shortest pulse, bad periods | 45.62 %, 0 | H3_ss |
| line and line16, ss | kept driver and the decode (not kept) | third deck | no operating point at P = 317 | L3_s5, L16d_ss |

The line bench at 5 ps took 1797.8 and 1945.3 CPU s here with the machine fully loaded, at or over the 30 CPU
minutes a bench run may take (open). Holding a fine step 4 periods instead of 5 would save about a tenth: in L2_s5
the last two edges of every fine step after its fourth period agree within 0.15 ps, but that bench has not been
run.

**3.14 A change of s0 alone rang the deep taps (fourth attempt: a first-level select decode).** With s0 on every
first-level cell the line bench at ss, 2.0 GHz left P = 416 and 448 unsettled (note 3.13). At both boundaries
only s0 moves, and it switched the pairs of eight taps from tap 0 up. mux8 now decodes each first-level select
from s0, s1 and s2. The cell on the selected path and every deeper cell follow s0, and a shallower cell holds its
second input, except the one that the idle second-level cell passes to the output stage, which still follows s0.
The deeper cells' taps lie past the taps that either tree uses, so their kick does not reach the output. At P =
416 and 448 two cells of the switching tree now switch instead of four, the second and the last. s1 still drives
both second-level cells, because holding the idle one was what moved interval 12 in the third attempt.

A first version held every shallower cell on its second input. It settled both boundaries by hand and in the line
bench, but where s0 is 0 the output stage's idle pair then fed a different tap through, and the tree's delay moved
by 3.3 ps at P = 256 and by 4.3 ps at P = 416. Intervals 7 and 11 would have widened by about as much, and their
middle steps, which the bench's coverage does not hold, by about 2%. The kept decode brings those delays back
within 0.5 ps. The hand decks are listed in this table (P = 413..417 and 445..449 after a 24-period warm-up, P =
256 held alone for 25 periods, ss, 2.0 GHz, 5 ps, run folder h_fine, schematic).

| First-level selects | P = 416, last period | P = 448, last period | Delay at P = 256, 416 against before | Run |
|---|---|---|---|---|
| s0 on every cell (before) | 0.21 ps | 0.27 ps in the bench (h_ring/L2_s5) | none | base416, W_base_256 |
| s0 + s1 + s2, s0 + s2, s0 + s1 s2, s0 (first version) | 0.008 ps | 0.016 ps | +3.26 ps, +4.33 ps | A416, A448, W_A_256 |
| s0 + s1, s0 + s2 s1', s0 + s1 s2, s0 (kept) | 0.045 ps | 0.046 ps | -0.44 ps, +0.49 ps | C416, C448, W_C_256 |

The operating point was found without an aid at every deck's first position (P = 0, 93 and 317) with either
version (opA and opC), so the line bench needs no nodeset. The benches are listed in this table (signoff sim runs
in the run folder h_fine, schematic).

| Bench and corner | Decode | Figure | Result | Run |
|---|---|---|---|---|
| line, ss | first version | unsettled positions, largest step, CPU | 0 of 156, 5.996 ps (P = 50), 2110 s | LA_ss |
| line16, ss | first version | unsettled positions, largest step, CPU | 0 of 156, 5.702 ps, 1130.5 s | L16A_ss |
| handover, ss and ff | first version | shortest pulse, bad periods | 47.96 % and 49.15 %, 0 | HA_ss, HA_ff |
| line, ss | kept | unsettled positions, largest step, CPU | 0 of 156, 5.996 ps (P = 50), 2159.8 s | LC_ss |
| line16, ss | kept | unsettled positions, largest step, CPU | 0 of 156, 5.702 ps, 1213.5 s | L16C_ss |
| handover, ss and ff | kept | shortest pulse, bad periods | 47.91 % and 49.15 %, 0 | HC_ss, HC_ff |

The largest step at 2.0 GHz lies in the first deck, where each tree's selected cell is the first one and the decode
changes nothing. A hand deck of P = 48..52 gave the same delays with the old and the new mux8 within 0.002 ps, and
the step from 50 to 51 read 6.009 ps there (F_base and F_A). It comes from the coarse cell's widened loads (note
2.7, 5.987 ps by hand). The row is met by 4 fs, and a deck that reaches P = 50 by another path reads over 6 ps
(open, in the coarse cell).

The line bench at ss took 2159.8 CPU s with the machine loaded by other runs, over the 30 CPU minutes a run may
take. In that run every select step's last period moved by at most 0.055 ps (P = 416), and the edges of every fine
step's third and fourth periods agreed within 0.146 ps (P = 31), so a 4-period hold would pass the same test. The
coverage would then take 988 periods instead of 1132, about 1890 CPU s at this load, still over the limit, and the
step at P = 50 would be taken one period earlier, where 4 fs of margin could be lost. The hold is set in the bench's
command in the sign-off configuration and has not been changed (open).

## 4. Detector

**4.1 Emitter-follower clock shift left the latch tails no room cold.** Fix: the clock reaches the NMOS clock
pair through 200 fF cap_cmim, biased at 0.63 vcc from an rsil divider (tail 0.30 V, clock pair 0.38 V at ss_cold).

**4.2 Master setup time was a 9 ps offset.** Fix: master at 0.8 mA on 375 ohm, and 50 ohm rsil (w = 2 um, for
current density) delaying the clock gates.

**4.3 Hysteresis between sweep directions** (about 1.3 ps): the slave's data pair loads the master by a Cbc that
follows the held dec. The bench takes the mean of both directions.

**4.4 Mismatch offset (met at tt, ss_cold and ff by note 4.12).** sigma 1.9 ps over eight seeds at tt and ss_cold against 1.67 ps. Attribution by
switching mismatch off from the end of the instance order puts about 1 ps each on the master's data, latch and
clock pairs. Two devices a side made the master slow (6.8 ps offset) and needs the clock delay retuned with it.

**4.5 Offset spread at ss (open, reduced by note 4.12).** The rehearsal's 2.25 ps over 19 samples at ss came from the bench (note 9.9):
15 of its 19 rising walks stopped within a cycle of starting, and one never armed. With decisions sampled once a
cycle the bench reads 2.90 ps at ss and 1.18 ps at tt (run build/signoff/detector_s, schematic), 1.24 ps at
ss_cold and 0.70 ps at ff (build/signoff/detector_cf). The cause is the master at ss: near the flip its held value
starts close to zero at the clock edge and takes about 100 ps to resolve, and the band between the falling and the
rising flip grows from about 1 ps at tt to 2 to 3 ps at ss (the pull of the held decision, note 4.3, reaching
further). Eight samples read -3.8 to -8.6 ps against a mean of -2.8 ps. The repair belongs with the detector's
layout.

**4.6 Attribution at ss.** The kit draws no random number for a device with mm_ok=0, so switching mismatch off
shifts every later device's draw (note 4.4 compared different circuits). The hand runs give each device switched
off a grounded twin with mm_ok=1 right after it, which takes its draw, so every device keeps its value of the
sample. With one group on at a time over seeds 1 to 10 at ss (all on: 2.80 ps), sigma is 2.87 ps for the master's
latch pair, 1.52 for its clock pair and 1.09 for its data pair. The bench's own clock shaping stages add 0.73 and
its bias stand-in 0.47, and each of B_ref, B_ret, the slave and the mirror sampler adds about 0.4. The master's
loads and tail, IBUF and its dummy, the clock coupling, the vck divider and cml2cmos add 0.2 or less
(build/h_det/grp_ss). A fixed 5 mV offset moves the flip at ss by 2.6 ps on the latch pair, 1.6 on the clock pair
and 0.95 on the data pair, against 0.97, 0.67 and 0.59 at tt. The cause is the handover at ss: the clock gives the
tail to the latch pair while the master's output is still at -0.19 V of its 0.27 V, and the latch then sits near
balance for about 50 ps while the data pair's remaining current pulls the output across. Both pairs' offsets act
on that race.

**4.7 Latch pairs of two and four devices a side, clock delay as it was.** The flip at ss moved from -4.5 to
+3.4 ps with two a side and past the bench's sweep with four (no rising flip), because the added capacitance
slows the master's output. Two a side read 2.74 ps over 10 samples at ss (build/h_det/runs/vA, vB). Kept at two a
side with the clock delay retuned (note 4.12).

**4.8 Master current.** 1.2 mA on 250 ohm put the flip at -18.9 ps at ss, outside the sweep, and with two latch
devices a side it read -6.7 ps and 2.80 ps sigma, the latch pair's shift growing to 3.4 ps per 5 mV
(build/h_det/runs/vD, vE). A slower master (0.6 mA on 500 ohm) cut the latch shift to 2.0 ps per 5 mV, but 0.4 mA
on 750 ohm put the flip outside the sweep (vS4, vS5). A faster master makes the race more sensitive, so the master
stays at 0.8 mA.

**4.9 Clock delay alone.** With the 50 ohm delay resistors at 0 and 100 ohm the flip at ss moved by +4 and -4.6 ps.
At 0 ohm sigma rose to 5.0 ps and one sample of 10 had no flip, and at 100 ohm five samples had none
(build/h_det/runs/vR0, vR100). The delay only centres the flip.

**4.10 Wider clock pairs.** Clock pairs of 20 um (ng=8), with and without 300 fF coupling, put the flip at -10 ps
at ss and left the latch pair's shift at 2.56 ps per 5 mV, with 2.0 on the clock pair (build/h_det/runs/vG, vH).
Incomplete steering of the clock pair is not the cause. Dropped.

**4.11 Buffer edge rate.** The buffers at 1.0 mA on 300 ohm cut the shifts at ss to 2.0, 1.23 and 0.86 ps per
5 mV (latch, clock, data). With the master at 0.6 mA as well (power unchanged) they fell to 1.73, 1.09 and 0.66 and
the flip lay within 2.1 to 3.3 ps at all four corners, but with an 80 ohm delay to centre it sigma at ss was still
2.49 ps over 20 samples (vT1). Two latch devices a side with the master at 0.8 mA and the 80 ohm delay read
2.24 ps (vU1), and with the buffers at 1.2 mA on 250 ohm 1.95 ps (vU3).

**4.12 Faster buffers, two latch devices a side, 100 ohm clock delay (open at ss).** The buffers run at 1.2 mA on
250 ohm (300 mV swing as before), the master's latch pair has two Nx=1 devices a side, and the clock delay
resistors are 100 ohm, which centres the flip that the latch devices' load moved. At ss a 5 mV offset now moves
the flip by 1.81 ps on the latch pair (whose offset is 1/sqrt(2) of the old one), 1.11 on the clock pair and 0.66
on the data pair. The table gives the detector bench on the final circuit (runs build/h_det/final_CORNER with 20
samples and build/h_det/final_nom_CORNER without mismatch, schematic). Every sample found both flips.

| Corner | Sigma before (ps) | Sigma now (ps) | Systematic before (ps) | Systematic now (ps) | Supply before (mA) | Supply now (mA) |
|---|---|---|---|---|---|---|
| tt | 1.18 | 0.55 | 0.73 | 2.42 | 3.91 | 4.72 |
| ss | 2.90 | 1.37 | -4.51 | 0.91 | 2.40 | 2.90 |
| ss_cold | 1.24 | 0.54 | 0.41 | 2.70 | 3.71 | 4.48 |
| ff | 0.70 | 0.35 | 1.64 | 1.94 | 6.17 | 7.43 |

The ss figure depends on the draw. With --seed 2 the same bench reads 1.81 ps (build/h_det/final_ss_seed2), and a
third draw of 20 by hand reads 2.08 ps (build/h_det/runs/vW/mc_ss), so sigma at ss is about 1.8 ps and the row is
still short there. The hand sigmas of notes 4.7 to 4.11 are such draws of their own too, because the twins of
devices that carried a comment drew as well. The buffers' extra 0.8 mA raises the detector's supply by 21%. The
input pairs are unchanged, so the load on IBUF and on the returned clock moves only by the base current (0.49 to
0.74 uA a side at tt), and the input capacitance at 2 GHz goes from 33.1 to 32.7 fF (hand AC runs,
build/h_det/load). The master's data pair and the slave's pairs remain one device a side, so they are not yet
drawable as a common centroid. The latch pair's shift per millivolt at ss is still about twice that at tt, so the
next lever is the handover of note 4.6 itself rather than device area.

## 5. Divider

**5.1 Clock follower too low at ss_cold** (tail in triode, 200 mV swing). Fix: 16 um follower.

**5.2 Clear device lost to the clock pair at ff.** Fix: a CMOS enable in series with the clock pair and the
clear device beside it, so the tail goes wholly to one side.

**5.3 Starved tail at the end of a clear** (both outputs rose together, half-swing false clock). Fix:
make-before-break clear and enable from a short inverter chain.

**5.4 Runt on the first stage at release.** Fix: the slave is released about 100 ps before the master.

**5.5 Long stretched period** through the clear (11.5 ns of 8). Fix: the clear sets the count to 4 (10.0 ns).

**5.6 Shared clear sequencer missing from the bench netlist.** A bench takes from a cell's schematic only the
subcircuit named after the cell and those it uses, so one sequencer kept beside cml_div2 for the four stages
was an unknown subcircuit in DIV16. Fix: the four stages and their one sequencer are the cell cml_counter. The
driver bench now loads IBUF with cml_counter, as DIV16 does, and cml_div2 is gone. With one sequencer in place
of four the divider has 163 PSP103 devices in place of 247, and the div16 bench at ff took 23.1 and 23.5 CPU s
against 32.7 and 32.7 s for the four-sequencer divider run beside it (runs cpu_new_ff_1/2 and cpu_base_ff_1/2 of
signoff sim, schematic). CMOS flip-flops for the 500 and 250 MHz stages saved 1.4 mW at tt in a hand deck but no
CPU (14 MOS added, 20 HBT and 8 rsil removed), so they were not kept.

## 6. Bias

**6.1 vbg not flat** (+0.48 mV/K). Fix: R2 re-set from a temperature sweep (8.7 kohm with the four-device core).

**6.2 Ready threshold drifted with corner; comparator decided in triode; start-up released early at ff (a second
state with vbg at 0.34 V).** Fixes: threshold on the same mirror line as vbn, decision near 1 V through a
follower, start-up released by the core's own current.

**6.3 bias_ready followed vdd during the ramp and pulsed while checks raced.** Fix: core regulation and headroom
checks and a 15 ns rising-edge filter that starts not ready.

**6.4 vbg overshoot at power-up (open, handled).** vbg reached 1.3 V while vcc rose; bias_ready waits for it. Since
note 6.6 it peaks at 1.14 to 1.17 V.

**6.5 Tail current spread follows rsil (open).** With I*R flat, a unit tail spans 67 uA (ss) to 147 uA (ff).

**6.6 Slow bandgap start-up, and ringing when sped up.** The core ran at 20 uA a side behind a 0.6 pF Miller
capacitor and slewed for 50 to 80 ns after the ramp: bias_ready rose at 51.6 to 67.6 ns and vbn settled within
0.5% only at 67 to 79 ns (bias bench, four corners, previous design). A faster core on the 8 kohm V-to-I load
rang for 20 ns at ff, because the vbg node's pole sat near the loop's crossover. Fix: 80 uA a side, a 4 kohm
load, 0.5 pF Miller with a 1 kohm nulling resistor, and a start-up PMOS weaker than the core loop, released by a
copy of the core current. vbn now settles by 11.3 to 19.6 ns, bias_ready rises at 13.4 to 24.4 ns.

**6.7 bias_ready rose before vbn had settled.** The ready sensor is one-sided (a unit tail above 90% of its
copy), and the core's checks do not see vbg overshoot, so bias_ready rose up to 13 ns before vbn was within 0.5%
while the core rang. The filter, a long NMOS on vdd, ran 3.7 ns at ff against 11.6 ns at ss. Fix: the filter
discharges through a copy of the reference (5.4 ns at ff, 12.9 ns at ss), and a boost charges the tail gates
only up to 80% of the copy, so vbn approaches from below. bias_ready now rises 2.2 to 4.8 ns after vbn settles
from a cold ramp, and 1.7 to 11.7 ns after it at wake.

**6.8 Power of the faster bias (open).** Active power is 2.34 mW at tt (1.28 mW before), standby 0.99 mW at tt
and 1.40 mW at ff (0.49 and 0.72 mW before), against the standby row of 1 mW for the whole IP. The 4 kohm load
and the core branches set both. Switching half the load off in standby saved 0.35 mW at tt, but the load step
at wake held vbn outside 0.5% for 12 ns, past bias_ready, so it was not kept.

**6.9 vbg spread at the new current density (open).** vbg reads 1.093 to 1.123 V over the corners (1.061 to
1.069 V before): R2 was set for 5 uA a device (note 6.1) and has to be set again from a temperature sweep.

**6.10 bias_ready rose before vbn had settled after a wake at ss and -40 C.** At slow_cold_fast_passives the
wake margin read -0.150 ns (bias bench, build/signoff/bias_scfp_0, schematic). In standby a PMOS on tails_on held
sense at vdd, and the follower set detect a Vgs below it, at 0.51 V with ss devices at -40 C and 1.14 V. That is
under the nor4's threshold, so the sensor read ready from the first instant of the wake, ok_raw rose with
tails_on and the filter alone timed bias_ready. The same held at ss_cold, where slow rsil and cap_cmim stretch
the filter and bias_ready rose 9.53 ns into the wake (build/signoff/bias_ss_cold_0). The filter's current is a
copy of the reference, so fast passives cut that to 6.98 ns, while vbn's wake settling is set by MOS gate
capacitance and stayed at 7.1 to 7.8 ns at both corners. Fix: the standby hold is removed, so xpus pulls sense
to vcc in standby and detect reads 0.99 V at the same corner. The filter now starts when the sensor first
reports, 2.5 ns into the wake there. The cold start moved by at most 0.03 ns at any corner. At ss a second
boost pulse now overshoots vbn by about 0.9% and stretches its wake settling from 9.0 to 13.3 ns, which
bias_ready still follows.

The wake margin at each corner was measured by the bias bench before the change and after it, schematic. The
runs are build/signoff/bias_CORNER_0 and bias_CORNER_1, except bias_scfp_0 for the first run at
slow_cold_fast_passives. The table gives both margins.

| Corner                  | Before (ns) | After (ns) |
|-------------------------|-------------|------------|
| tt                      | 6.128       | 6.957      |
| ss                      | 11.72       | 7.499      |
| ss_cold                 | 1.695       | 3.647      |
| ff                      | 2.686       | 3.473      |
| slow_cold_fast_passives | -0.1503     | 1.477      |
| fast_hot_slow_passives  | 9.791       | 11.51      |
| fast_hot_low            | 6.773       | 2.680      |

**6.11 Standby power over 1 mW at tt, ss_cold and ff (open).** The analog top in standby, with its tails off
and the codes held, draws 1.185 mW at tt, 0.839 mW at ss, 1.141 mW at ss_cold and 1.699 mW at ff, almost all of
it from vcc (649 uA at tt, 884 uA at ff; standby bench, runs build/h_stby/sb_CORNER, schematic). bias_gen alone
draws 0.994 mW at tt after 100 ns of standby (bias bench, build/h_stby/bias_tt), so the bandgap core, its
4 kohm output branch and the reference copy, which stay on, set the figure. The bench reads its power 29 ns into
standby, when the supply current still falls by 0.2 to 0.4 uA a ns at tt. Not fixed, because bias_gen is in every
loop run: the row needs the bandgap to run at a lower current in standby, and the wake rows proved again
(note 6.8 has the attempt with half the load).

**6.12 At wake the tails reach 0.5% of their current up to 10 ns after bias_ready (open, covered by WAKEWAIT).**
A probe tail on vbn, averaged over a clock period, settles within 0.5% at 22.2 ns into the wake at tt and
17.6 ns at ff, against bias_ready at 12.0 and 7.8 ns (standby bench, same runs). At ss and ss_cold the gap is
2.0 ns and -1.9 ns. The ready row holds vbn within 0.5%, and a tail's current moves two to three times
as much as vbn near its final value. The logic waits WAKEWAIT (8 updates, 64 ns at 2.0 GHz) after the clock
gate opens, so tracking resumes on settled tails. The held code's delay moved by 0.08, 0.44, -0.04 and 0.00 ps
at tt, ss, ss_cold and ff across standby, against the smallest mean fine step of 1.75 ps (ff). The bench's
standby lasts 30 ns, and its wake to bias_ready reads 1.9 ns shorter at tt than the bias bench's after 100 ns
(11.96 against 13.82 ns), which the model takes from its own bias deck.

## 7. Driver and spine stand-in

**7.1 Mismatch upstream set the duty** (46.3 to 54.5% at tt, 44.2 to 58.2% at ss). Fix: the driver input is
low-passed, AC-coupled and sliced at its mean (49.0 to 50.5% at tt over eight seeds).

**7.2 A DC-coupled RC spine multiplied duty error** (0.3% at the driver gave 35% at ckret). Fix: AC-coupled far
end on each segment; ten two-stage repeaters for 1.0 ns at tt.

**7.3 Duty at ss with a bias that tracks rsil (open).** With 65 uA a tail unit at ss the driver's output reads
43.8 to 54.9% over eight samples; with the fixed 100 uA first used it had read 47.6 to 50.0%.

**7.4 The returned clock lost edges at ss.** Ten sections of about 100 ps, each two 1 mA stages driving a 150 fF
and 1 kohm segment: at ss and 125 C a segment left 88 mV and the output stage, loaded by the next segment, reached
only 200 mV, so the spine bench counted 24 far-end edges for 32 with a tracking bias. Fix: twenty sections of
about 47 ps, each one 0.3 mA stage on 1 kohm into a 15 fF, 500 ohm, 15 fF segment, AC-coupled by 300 fF into 5
kohm to a common-mode line; a stage's gain is its swing over 2VT whatever its current, so small stages on small
segments restore as well as large ones. A second stage pair, with no segment before it, drives the detector's
input and the dummy. The stand-in has its own bias_gen core (spine_bias), keeps all 32 edges at every corner,
gives 289 mV at the far end at ss, 947 ps at tt and draws 7.5 mA at tt (about 20 mA before). In the loop deck at
ss (a hand run of its first 50 ns at P = 224, with the stand-in's own bias in place of the deck's diode) the
returned clock carries 16 rising edges in each 16 reference periods from 26 to 50 ns, at 282 mV.

**7.5 The driver bench found no operating point at ss with mismatch.** In the CI rehearsal of commit 0532cf2, 7 of
the 8 mismatch samples at ss stopped at the transient's operating point (time step too small in IBUF) with the
forward path, the spine's own bias and every supply at full value from time zero. Fix: the supplies ramp from zero
in 2 ns as in the loop deck, and the clock rides on vcc at its common mode until the ramp ends. The bias stand-in
keeps a supply of its own that does not ramp, because through its 9.4 kohm the tail gates of the whole path
charged with a time constant of tens of ns (vbn 0.13 V at 3 ns). The path and the spine's bias then settle near 11
ns at ss, so duty is taken over four cycles from 11.5 ns. All eight samples at ss now run and read 43.9 to 57.2%
(run build/signoff/driver_ss_1, schematic), three outside 46 to 54%, which is note 7.3. At tt, ss_cold and ff
every sample stays within 0.26% of the rehearsal (48.9 to 51.5%, 48.8 to 51.5% and 49.2 to 51.1%, runs
build/signoff/driver_tt, driver_ss_cold and driver_ff).

**7.6 The returned clock rang after every code change at ss.** In the loop's transistor run at ss (CI rehearsal
of commit e9e0e93) the error of each returned edge moved by up to 15 ps from one period to the next for about 20
periods after every fine move, while at tt and ss_cold each move stepped the error cleanly within three periods.
A hand run from the held probe's state at ss, with fixed codes and one weight bit toggled, showed the
interpolator's output and the driver's output stepping by 4.7 ps within one period and holding there, while the
far end of the stand-in rang by +-12 ps. The same run with selft=0 on the driver, and again with the decision's
and the divider's CMOS outputs on a bias of their own, rang the same. The stand-in alone, driven by the driver
with a 5 ps phase step, rang more at each section (6.0 then 3.7 ps after five sections, 8.1 and 1.8 after ten,
10.5 and -2.3 after fifteen, 12.9 and -7.7 at the far end). At ss and 125 C a 0.3 mA stage into 1 kohm did not
settle within a half period (189 mV at each repeater output for 300), so every edge leaned on the one before it,
and twenty such stages amplified the step. A longer wire per section made it worse (+-6.5 ps with 1 kohm of
wire). Fix: each repeater at 0.6 mA into 500 ohm (255 mV at ss), and thirty sections to keep the stand-in near
1 ns at tt. The spine bench now steps the clock's phase by 5 ps and counts the periods until the delay through
the stand-in stays within 0.5 ps of its value before the step (row spine_step_settle, at most 8): 20 periods on
the old stand-in at ss (largest departure 9.5 ps), 3 on the new one at ss (2.8 ps), 2 at tt and ss_cold and 1 at
ff, with 970.7 ps of delay at tt (signoff sim of the spine bench, runs spine_old_ss and spine3_<corner>,
schematic). The stand-in draws 20 mA at tt from its own supply, 7.5 mA before. In the loop at ss each
move now steps the error by about 4.7 ps and settles within ten periods, and the model agrees within 5.81% on
the approach (38.7% in the rehearsal; loop bench run loop_ss, schematic).

**7.7 Fewer, longer sections rang at ss.** Fifteen sections with twice the wire each were tried first, to halve
the stand-in's cost. With the repeater of note 7.6 on 1 kohm and 30 fF at each end, the repeater outputs reached
190 to 230 mV and the far ends 110 to 140 mV at ss, and the stand-in's far end carried 56 rising edges for the
input's 82 (run h_spine/hand/vA). A 1.2 mA repeater into 250 ohm on a two-rung wire of 370 and 630 ohm kept every
edge but gave 714 ps at tt (vE), and at 21 sections (1002 ps at tt) it took 13 periods to settle at ss (vE21).
Part of that ring follows the couplings' own time constant. With 150 fF into 3.3 kohm the same 21 sections
settled in 3 periods, but the lower resistance shunts the far end and took 15% of the delay (vI1, 1344 ps at ss).

Across twenty-three variants the settling at ss grew with the delay per section and with the number of sections.
Those that came within 100 ps of 1 ns at tt with 21 to 25 sections settled in 5 to 13 periods at ss, against 3
for the thirty sections. 24 sections of 0.6 mA on 800 ohm gave 952.5 ps at tt and 8 periods (vL2), 24 two-rung
sections at 1.2 mA gave 908 ps and 5 periods (Q1), and 25 sections at 1.2 mA on 950 ohm gave 932 ps and 7
periods (vK1). Such a stand-in saves about an eighth of the bench (30.7 CPU s at ss for vL2, 35.1 s for the
thirty sections in v30).

An npn tail in place of the NMOS tail saved about 4% of the bench at ff (c_new against c_old, run side by side).
With a diode reference the tails' base current took 7% of the reference current (283 mV at the far end at tt,
v30qd), and a follower that supplied it left the reference PMOS 0.2 V at ss_cold (271 mV, v30qp), so the NMOS
tails stay. The figures of this note up to here are from hand runs of the spine bench in h_spine/hand, schematic.

Kept: thirty sections. The bias takes its four-fold transistors as one instance with m=4 each, which is exact
because the kit's HBT has no mismatch model. Its resistors get no m, because rsil draws its mismatch per
instance. Each set of four strips becomes one strip instead, 2.06 um wide for four 0.5 um strips in parallel and
1164 um long for the V-to-I resistor's four 290 um strips in series, which match their resistance within 0.02%
with the strips' ends. The far-end pair was one repeater with m=2, and is now two instances of it, because ngspice can drop an m= on a subcircuit of the project's own without a word; the spine bench read the same swing, delay, settle and supply current at tt, ss, ss_cold and ff as before (signoff sim runs spine_tt, spine_ss, spine_ss_cold and spine_ff in build/runs, schematic). Swing, delay and supply current stay within 0.1% at tt, ss, ss_cold and
ff (runs h_spine/after_<corner>, schematic). Run side by side with the previous netlist at ff, the bench took
44.2 and 44.5 CPU s against 48.9 and 49.8 s (runs h_spine/pair1_after_ff, pair1_before_ff, pair2_after_ff and
pair2_before_ff, schematic). At ss_cold the settle row now reads 3 periods for 2, because the delay after the step
hovers at the 0.5 ps band there. The largest departure moved only from 0.540 to 0.544 ps (runs
h_spine/spine_ss_cold and h_spine/after_ss_cold, schematic).

**7.8 The driver bench stopped at the first clock edge at 125 C.** At both hot crossings (fast transistors with
slow or fast passives, 125 C, supplies 5% low) ngspice stopped at 2.26 ns with a time step too small in IBUF's
input HBT, at the first clock edge after the supply ramp, with or without KLU and with gear integration. The
bench ran at a 10 ps maximum step. Hand runs of the same deck at fast_hot_low ran through the edge at a 5 ps
maximum step, or with a 5 ps print step, and stopped at 10 ps (runs drv_fhl/p3 to p7, schematic). Fix: the
bench's maximum step is 5 ps. It then read 49.9 to 50.0% duty without mismatch at the three crossings
(make crossings, build/crossings, schematic, with the three-stage and again with the four-stage coarse cell), and 49.1 to 51.7% at tt and 46.7 to 57.1% at ss over eight
mismatch samples with the three-stage coarse cell (signoff sim run drv_new, schematic), 49.4 to 52.1% at tt and
46.5 to 56.2% at ss with the four-stage one (run lc_drv).

## 8. Logic

**8.1 A 49-bit d_cosim port was garbled.** The Icarus shim keeps one 32-bit word a port. Fix: two output vectors
of at most 32 bits, in declaration order.

**8.2 $isunknown on a concatenation over 64 bits** returned 1 for known values in Icarus 13. Fix: each vector on
its own.

**8.3 A split move while a select was pending moved 17 units at once.** In the code stage's first test the moves
of a search step down were taken while the filled side's select was still due, so the weights of two moves
landed on one update. Fix: the code stage gives ready only when its next edge writes the weights, and the
sequencer takes a search move, a return move or a back-off step only on ready.

**8.4 TH_TRACK was in force during the wake.** The relock flag was set only when tracking started, so the
threshold read 4 between standby exit and the end of WAKEWAIT (logic bench, case standby_relock). No step was
taken then, but the count would have been cleared a second time at tracking start. Fix: the flag is set on
entering standby.

**8.5 Writes just after the clock stopped went over as two requests.** The clock-alive bit fell only after 16
host cycles (400 ns at 40 MHz), so the first write after the clock stopped was launched at once and the later
ones merged into a second request (logic bench, case registers_clock_stopped). Fix: ALIVE_CYCLES 8. Writes
within that window after a stop are still launched at once, and the values in force are right after both
requests.

**8.6 The wrapper's load arrived after the search had started.** With a 200 MHz host clock and a bias wait of
2 or 3 updates, the preset load crossed to the update clock after the divider clear, so the search had already
moved the codes to the guard (tb/test_loop_wrapper.sv). Fix: a 500 MHz host clock in the wrapper, which stops
once the load is taken, and a bias wait of 3, one update more than the shortest that passed.

**8.7 An asynchronous reset held low from time 0 never reset.** A testbench variable initialised to 0 gives no
falling edge, so no flop of the wrapper left X. Fix: testbenches drive rst_n from unknown to 0, as ngspice's
bridge does at the start of a run.

**8.8 The release of rst_n failed a clock-gating hold check in the flow.** rst_n was first given an input
delay on clk_upd like the other inputs. Synthesis turns the gate latch's reset into its gate pin,
nand(rst_n, clk_upd), so the release was timed as a clock-gating check and had to stay still through the high
phase. The flow put ten delay cells in the reset and still left -0.27 ns of hold at the fast corner
(build/h_flow/try1). The release is asynchronous and harmless there, because the latch's enable comes from
flops that the same reset clears, so the latch holds 0 through it. Fix: a false path from rst_n in the SDC.

## 9. Benches

**9.1 Clock sources starting at a logic level heated one transistor of each pair** (self-heating drift read as
duty error and feed-through). Fix: clocks start at their common mode; self-heating off (note 1.1).

**9.2 rusage totaltime prints nothing in batch mode.** Fix: `rusage time`, whose last line is the total.

**9.3 A small print step capped the internal step** (2 ps print step: 85 s; 5 ps: 62 s for the same bench).
Fix: a 5 ps maximum step where crossing accuracy matters (0.1 ps against 2 ps steps at tap 0), 10 ps elsewhere.

**9.4 Ideal bias in the block benches.** The first benches fed vbn from an ideal 100 uA source, which stands in for
an IP block and does not track rsil (swing 445 mV at ss, 205 mV at ff). bias_gen itself needs a supply ramp and
90 ns of settling in every run. Fix: a stand-in of kit devices, (vcc - Vgs) over 9.4 kohm of rsil into a unit
NMOS diode, which gives 65 uA at ss and 147 uA at ff as bias_gen does.

**9.5 Handover bench measured the start-up at ss.** The first code change came at 3 ns, inside the path's 7 ns
settling at ss, and pulses of 44% were start-up, not handover. Fix: the first change at 8 ns and pulses checked
after 7.5 ns; the logic's one update between a select and its weights is kept.

**9.6 The 480-position line sweep does not fit CI.** It took 51 to 60 CPU minutes at ss and did not finish
within 60 minutes at ff. The line benches now run CI's positions as decks side by side (intervals 0 and 1
whole, every boundary +-2 and P = 446 to 479 at ss, both ends alone at ff); the whole sweep is make line-sweep.

**9.7 The first edge did not date the spine's delay.** The stand-in's chain of AC couplings forgets a static
level, so the first edge after the clock starts leaves a balanced chain and may appear a period early or late.
Twenty couplings in cascade also took about 20 ns to settle (far-end duty 6 to 95% at ss over that time). Fix:
the count window opens 20 ns after the first edge, and the bench lifts one low half-period after the window, so
the delay is the flight of that one long pulse.

**9.8 Edges taken too early after a code change.** The first hand runs took the last two edges of a 3-period
hold that started one period after the change, which left one edge when the output fell late in the period
(build/hand/plan_ss_1.6_0_66_u). With the hold taken from the change, 43 of 156 positions failed the 0.2 ps
test at ss (run build/signoff/line_ss_1): the edge right after a one-unit step is still off by 0.2 to 0.4 ps,
and after a jump of 28 units between boundary groups the next positions moved by up to 9 ps (steps of 8.8,
-1.1 and 0.9 ps after the jumps). Fix: a 4-period hold from the change, and the 24-period warm-up after a jump.

**9.9 The detector bench took zero crossings of dec for decisions.** At ss the rising walk began 3 ps below the
coarse flip after an 8 ns hold, while dec, left high by the operating point, was still falling, so 15 of 19 walks
took that drift for the flip and one never armed (note 4.5). Near the flip at ss dec also dips through zero early
in a cycle that still ends late, because the master resolves late. Fix: both runs start on the late side, where
the operating point leaves dec, and the decision is dec sampled 50 ps before each reference edge at the pins. Run
2 spans 5.5 ps above to 2.5 ps below the coarse flip, because the band between the flips reaches 3 ps at ss
(sample 1 did not rise again within 3 ps). At the rehearsal's rate and step (0.15 ps a cycle, 2 ps step) the
sampled decisions give tt sample 1 the same rising flip (1.145 ps) and a falling flip 0.3 ps lower, and sigma over
the 20 tt samples is 1.18 ps against the rehearsal's 1.07 (hand runs build/hand/slow, schematic). The bench's own
rate and step read 1.18 ps as well (build/signoff/detector_s), so the change at tt is the method's, not the CPU's.

**9.10 The taps bench took tap 15's duty before it settled.** At ss tap 15 undershoots to 47.6% near 10 ns, where
the bench took its period, and holds 48.2% from 12 ns on (sample 1, build/hand/taps_ss1_long). Fix: duty, swing
and current from 12 ns. The ss samples read 48.3 to 50.6%, 0.6 to 1.0% above the rehearsal, and the ff samples
agree with it to 0.02%.

**9.11 The plain benches took 237 CPU minutes in the rehearsal.** The levers were the maximum step (10 ps where
only counts and pulse widths matter, 5 ps where skews and delays are read), KLU where the figures agree, fewer
saved vectors, and runs cut to what was measured to settle. The table gives each bench's CPU seconds and figures
against the rehearsal, from the runs named (schematic). In the handover bench a select and its weights now come 4
periods apart in place of 16. A 2-period hold between handover steps was tried and dropped, because the step after
a select change met that change's transient and the shortest pulse at ss fell from 46.1 to 44.2%. At ss_cold and
ff the handover bench now takes 520 and 653 CPU seconds and reads 48.87 and 49.38% with no bad period
(build/signoff/handover_ss_cold, handover_ff), where the rehearsal took 1767 seconds at ss_cold (48.92%) and did
not finish at ff.

| Bench | Change | CPU s, rehearsal | CPU s, now | Figures, rehearsal | Figures, now | Run |
|---|---|---|---|---|---|---|
| detector | 5 ps step, 0.3 ps a cycle, runs of 16.5 and 31.5 ns | 1258 tt, 1277 ss | 388 tt, 396 ss | sigma 1.07 tt | sigma 1.18 tt, 1.18 at the old rate and step | build/signoff/detector_s |
| driver | supply ramp, KLU, 14.2 ns in place of 11.6 | 705 tt (8 samples) | 503 tt, 385 ss | 48.67 to 51.66% tt | 48.87 to 51.47% tt, each within 0.2% | build/signoff/driver_tt, driver_ss_1 |
| handover | 10 ps step, KLU, 98 ns in place of 134 | 1153 tt, 1213 ss | 411 tt, 361 ss | 48.89% tt, 46.14% ss | 48.93%, 46.14% | build/signoff/handover_tt, handover_ss |
| taps | 5 ps step, KLU, duty from 12 ns | 662 ss, 761 ff | 222 ss, 353 ff | 49.14 to 50.07% ff | 49.15 to 50.07% ff | build/signoff/taps_new |
| div16 | clear at 12 ns, held 32 cycles, KLU | 175 tt, 149 ss | 65 tt, 59 ss | 0 missing, rephase 10.0 and 11.0 ns | the same | build/signoff/div16_new |

**9.12 CI failed on its CPU table, not on a row.** The CI run of commit 4549e74 signed OPEN but exited 1, because
cuydel/cpu_table.py failed on every plain deck: those print ngspice's "Total analysis time (seconds)" through
`rusage time`, not `cpu_seconds`. Fix: the table reads either line and lists a run that printed neither (one
that timed out or aborted) without failing, since the sign-off judges the runs; tests/test_cpu_table.py covers
both lines and the listing.

**9.13 ngspice's per-device noise totals did not add up.** In the noise bench's first run the integrated totals
of the IBUF's four devices at its own output came to 2.6e-3 V^2 against an output total of 1.6e-3 V^2, and a
150 ohm load read 4e-4 V^2 where its density (1.6 nV/rtHz to about 40 GHz) gives 1e-7 (build/h_noise/t2). The
densities were consistent with the output's. Fix: the bench writes each stage's device densities and
integrates them itself.

**9.14 The balanced path's gain reached the stage under test.** With the clock held at its crossing every
stage has its small-signal gain at once. The odd side's last two mux levels then read up to 1.8 uV/rtHz near
20 MHz from their own devices, 10 mV rms against 0.4 mV on the even side, first through the shared vbn
and, with vbn held by 1 nF, still from the cells themselves (hand runs in build/h_noise/n3). The peak sits where
the gain from the unselected late taps is largest, and the same cells at the same bias on the even side stay
below 25 nV/rtHz. Fix: vbn is held quiet in the noise deck, and a mux level that differs from the other side's by
more than two in power takes the other side's figure, which the bench prints. At ss both sides' last mux levels
and the interpolator show a narrow peak near 0.5 GHz, which the rule cannot catch, and the line reads 4.34 ps
where the kicks at the interpolator's input give 0.076 of the slope figure (build/h_noise/ss1). Open: the
cause of the peaks, and a figure at ss that the kicks confirm.

**9.15 Slopes by meas deriv on a let vector failed.** Every `meas tran ... deriv vd when vd=0` on a vector made
by `let` failed at tt and the bench stopped after 313 s of transient (build/h_noise/tt1). Fix: the stage
waveforms are written out and the slopes taken in the bench. The same run showed the path still drifting by
0.5 ps over 50 ns as its couplings settle, so each edge is taken against a running median of its neighbours.

**9.16 The divider bench passed a clock that stopped.** With the clear one-shot's end term on the wrong polarity
(tests/faults/clear_end_polarity.patch) clk_upd stopped after the clear began, div_rst never fell, and the bench
failed to measure its fall instead of counting the lost edges. Fix: a div_rst that never falls holds the clear to
the end of the run, and a clock whose last edge lies more than 1.5 update periods before the end counts one
missing edge. The patched copy then read missing_edges = 1 at tt and ss, and the clean circuit 0 at tt
(signoff sim run build/runs/div16_tt, schematic).

**9.17 The noise bench at ss found no operating point (open).** In the CI rehearsal of commit c333ff1 every
stage's .noise at ss failed its operating point (gmin and source stepping, then the transient op, timestep too
small at xibuf.xqp), and ngspice went on stage by stage until the bench reached its 30-minute limit, so it
printed nothing at ss. The names deck, the same path without the impedance probes and the quiet bias capacitor,
converges at ss by dynamic gmin stepping. Given that point as .nodeset, every stage of the noise deck converged
by true gmin stepping, but at about 55 s a stage on a loaded machine, and the 48 stages ran past the 30 minutes
again (signoff sim run build/signoff/cuydel.sim.noise at ss, 30 stages done, schematic). Hand runs of two
stages with noopiter or gminsteps=20 took 40 to 44 s a stage. Fix so far: the bench watches the noise deck's log
and stops at the first failed operating point, so at ss it fails within minutes and names the deck. Open: a
balanced point that converges without stepping (the divider's latches held at the clock's crossing are the
likely cause), or one operating point shared by every stage.

## 10. Model

Figures in these notes are from hand runs of the model's decks and from runs of the model bench, on the
schematics, at tt unless a note names another corner.

**10.1 The first parameter deck ran over the bench's CPU budget.** The forward path, the whole spine stand-in
and the detector, stepped through 16 positions in one 26 ns transient, took 221 CPU s at 2.0 GHz (8.5 s a ns),
so two frequencies alone passed the 8 CPU minutes that the model bench may take at a corner. Fix: the path deck
is the line bench's forward path (driver into the first spine segment), 13 positions after a 3 ns warm-up
(101 CPU s; see 10.8 for its present form); the spine and the detector's buffers run once, in a deck of their
own behind a coarse cell (14 CPU s).

**10.2 The spine stand-in settles too slowly for a short deck.** At tt its last sections began to toggle near
3.5 ns and ckret's period still moved by 30 ps at 4.7 ns; 10 ns was enough there. At ss the sections start one
after another, ckret toggles from about 20 ns, and at 30 ns its period still moved by 3 ps (62 CPU s), so the
first model run at ss stopped on an edge that came 668 ps late. Fix: the fixed deck starts the clock from its
common mode, so that every coupling capacitor starts balanced, and runs the driver into three sections for
12 ns (14 CPU s at ss); the spine is the first and last section and eight times the middle one (1015.5 ps at
tt, against 1013.1 ps for the whole stand-in). The last two edges through the chain must agree within 0.5 ps.

**10.3 The driver's delay depends on what drives it.** It read 61.1 ps behind a coarse cell and 54.0 ps behind
the interpolator (2.0 GHz). Fix: the driver's delay comes from the path deck at each frequency.

**10.4 A spliced handover made a flat step.** The departure from the stitched curve measured next to a boundary
(-2.5 ps at P = 222 and 223 in a first run) was added at those two positions alone, which left a step of
0.09 ps between P = 221 and 222. Fix: the departure tapers to zero over four positions into the interval.

**10.5 Handover steps move with the deck's schedule (open).** The step from P = 255 to 256 read 0.47 ps in a
run with a 6 ns warm-up and a unit every fourth, and 2.82 ps with 3 ns and every eighth; the step into 224 read
3.03 and 2.47 ps. The model takes each handover from its own run, so the position-to-position detail near a
boundary is known to about 2 ps.

**10.6 The -3 dB point moved with the ratio grid.** At threshold 4 and half a fine step of amplitude, |H| rises
and falls more than once over the ratio (the code's quantisation and limit cycle), so the first fall through
-3 dB read 0.1015 of the update rate on a coarse grid and 0.081 on a finer one, for the same run of updates.
Fix: the bandwidth is the last fall through -3 dB, an upper bound, and amplitudes below two fine steps at the
two lowest thresholds run 480 updates a ratio at least, against 160, so the limit cycle leaks less into the
lock-in.

**10.7 The detector holds its decision over a band, 2.5 ps wide at ss.** The detector deck's walk of +-6 ps at
ss started inside the band, with dec still high from the operating point, and the bench stopped. A wider walk
then read a flip at each of dec's short dips (about 20 ps, once a cycle) near the flip point, and a band of
-0.5 ps. Fix: the walk covers +-12 ps at 1 ps a cycle, dec is read half a period after each returned edge and
must hold the new state twice running; the flips read -3.7 and -6.2 ps at ss (1.3 and -0.3 ps at tt), and the
plant keeps its last decision inside the band.

**10.8 At ss and 2.0 GHz the forward path had not settled and its output alternated.** The first position,
read at 7 ns, was still moving 7 ps a period, and after the handover at P = 256 the output's edges alternated
by up to 12 ps from one cycle to the next, so single edges gave a stitched line with steps of -12 to +14 ps.
Fix: an 8 ns warm-up, three periods a position read from the mean of its last two edges, and the interval's
points at 2 and 30 units dropped to pay for it. A clock started from the common mode, which settles the spine
sections, did not shorten the warm-up: at ss the line's output had not begun to toggle at 4.5 ns. The model
bench then took 8.0 to 11.3 CPU minutes a corner (ss, ff); see 10.9.

**10.9 The model bench took about 650 CPU s a corner, a quarter of it in the RTL.** At tt the path decks took
217 and 235 CPU s with most steps at their 5 ps limit (6426 points in 28.5 ns at 2.0 GHz), and the closed-loop
runs took 158 CPU s, 40% of it in the harness's check of every bit of the 32-bit weight code for X. Fix: KLU
and 10 ps steps in the path decks, the codes read as integers and cocotb's host clock run in its GPI layer
(the traces stayed the same to the bit), and each tracking threshold above 4 run at one frequency. Steps of
12.5 ps made the last two edges of a 1.6 GHz position differ by 0.8 ps, and 10 ps in the fixed and detector
decks moved the buffers' skew by 0.8 ps and a flip by one step of the walk, so those keep 5 ps. With the
machine's eight cores busy the bench took 314 to 472 CPU s a corner (ss, ss_cold), against the 300 aimed at
(open).

**10.10 The bias deck stopped on a slow wake.** bias_ready had 150 ns to rise after the supply ramp and 70 ns
after the wake, so a wake slowed to a microsecond stopped the model bench with no figure, although a wake of
1.28 us alone fails the relock row. Fix: 1.5 us for each, with steps of up to 1 ns. The bias time then reads
within 0.6 ns of 0.1 ns steps at tt, and the deck still costs 6 to 7 CPU s.

**10.11 LOCK falls during a drift that the loop still holds (open).** At tt, 2.0 GHz and threshold 4, a ramp
of 0.733 ps an update (91.65 ps a microsecond, a quarter of the mean fine step) kept the error at the pins
within 9.18 ps, but its run of eight steps the same way raised loss of lock, and LOCK read low until the ramp
turned (model bench, run build/h_stby/model_tt, schematic). Single ramps on the same parameters by hand
(build/h_stby/drift_try/slow) kept LOCK up to 0.29 ps an update and lost it from 0.44 ps an update, with the
error within 7.4 and 8.0 ps. Between those rates the filter no longer reverses within eight steps. So LOL can
rise at tt for a steady drift of 55 ps a microsecond, while 37 ps a microsecond holds LOCK.

**10.12 At ss no drift rate held the error within 10 ps.** The drift figure first took the largest error at
the pins over each ramp. At ss the middle place's limit cycle alone spans 10.39 ps at threshold 4, where a fine
step reaches 11 ps, so even 0.077 ps an update read 11.46 ps and the bench printed a rate of zero (model bench,
run build/h_stby/model_ss, schematic). It read 0.733 ps an update at tt and 0.552 at ff (runs model_tt and
model_ff). Fix: the error is the mean over 32 updates, as in the relock and cold-lock rows, so the figure
measures the loop's lag and not its dither, which the bench prints on its own (held_dither_pp_th4_ps). It
now reads 0.779, 0.620 and 0.635 ps an update at tt, ss and ff (97.37, 77.48 and 79.32 ps a microsecond; runs
model_tt2, model_ss2 and model_ff2).

## 11. Layout

**11.1 Serial rsil segments overlapped.** The rsil PCell's SegmentSpacing is the segments' pitch, not their gap,
so 1 um put w = 1 um segments edge to edge and w = 0.5 um segments 0.14 um apart (EXTBlock, ContBar and
Metal1 spacing in the KLayout deck). Fix: a pitch of w + 0.8 um.

**11.2 npn13G2 units 7 um apart broke the pSD spacing** (0.30 against 0.31 um between the units' rings). Fix:
a 7.4 um pitch.

**11.3 Close pins of one net.** Dummy HBTs and dummy NMOS at the row ends put vss vias 0.3 um apart (Via3
spacing and Metal4 notches). Fix: a dummy has its terminals joined inside its own cell, and drops of one net
closer than a via pitch share one via with the Metal4 between them filled.

**11.4 LVS refused the schematic's wire loads** (Cwp, Cwn and Cwg, ideal capacitors). Fix: make layout writes
the schematic for LVS without them, and the extracted wires take their place.

**11.5 Extracted rsil chains read above the schematic (open).** LVS adds up a chain's segments, but every
segment is simulated with its own two heads of rzspec / w, so a chain of N reads (N - 1) 2 rzspec / w more: the
buffer and master loads (2 segments) 2.4%, the slave loads (4 segments) 3.6%, the gate bias and the vck divider
about 3%. Shortening the segments to pay for it fails LVS by more than 1%.

**11.6 The extracted HBTs ran with self-heating.** Magic's netlist gives every npn13G2 only nx, so the
kit's default selft=1 replaces the schematic's selft=0, and ngspice reports a NaN in the temperature limiter at
ss. With selft=0 put back by hand the offset at ss moved by 0.1 ps (-12.53 to -12.65 ps, build/h_lay/hand_e1
against offset2_ss), so the offset row holds either way, but the loop deck with the extracted detector will meet
the NaN of the thermal node again. Fix: the project extracts its own netlist (make layout, layout/extracted.py), which is Magic's through signoff extract with selft=0 added to each npn13G2 and nothing else changed, and both configurations name it as the extracted netlist, so pex matches it against the schematic.

**11.7 Wiring moved the offset at ss by about -8 ps (open).** The detector offset bench with no mismatch reads
-0.02, -12.73, -0.90 and 2.36 ps at tt, ss, ss_cold and ff on the extracted detector of commit c3a3381
(signoff run, build/signoff/detector), against 0.13, -4.67, 0.12 and 0.90 ps on the schematic
(build/h_lay/offset_*_sch). The drawn wiring is about ten times the schematic's estimates: 35 to 40 fF on each
buffer output against 4 fF, 27 fF on a gate node against 3 fF, 16 fF on a master output against 2 fF, and 8 to
14 fF on the emitter and tail nodes, which had none. At ss the extracted devices alone read -3.25 ps
(hand_e0), with the buffer and top-level wiring -6.93 ps (hand_e2) and with all of it -12.65 ps (hand_e1), on
the layout of commit 2d8ce8f. Turning the samplers to face the buffers, minimum-width tracks and the two clock
groups apart took the buffer outputs from 76 to 38 fF and the gate nodes from 38 to 27 fF, and vcc between
the output tracks halved their coupling, with no gain at ss (-12.73 ps, build/h_lay/offset3_ss). The clock
delay that cancels the master's setup time (Rdp, Rdn) must be set again on the extracted detector.

**11.8 Offset at ff just outside on the redrawn detector (open: met by note 11.10, which was reverted by note 11.16).** With the 250 ohm buffer loads,
two-device master latch pairs and 100 ohm clock delay drawn (commit d9adc42), DRC and LVS pass and the offset
bench with no mismatch reads 2.63, -2.52, 2.62 and 3.27 ps at tt, ss, ss_cold and ff on the extracted detector
(signoff run, build/h_lay2/full_spec), against a limit of 3 ps. The ss shortfall of 11.7 is gone, but tt, ss_cold
and ff now sit above 2.6 ps, so the clock delay (Rdp, Rdn) must still be set on the extracted detector.

**11.9 The rsil clock delay moved ss against the other corners.** With the delay resistors shorted (0.2 squares
left) the offset bench reads 8.73, 7.16, 8.05 and 6.91 ps at tt, ss, ss_cold and ff (hand runs
build/runs/hand/rd0_CORNER, extracted netlist of commit 2d01429). The master's setup time therefore moves by less
than 2 ps over the corners and is shortest at ss, while the 100 ohm rsil delay took off 5.97, 9.70, 5.43 and
3.63 ps, following rsil's 99, 147, 89 and 68 ohm. A longer or shorter rsil delay only trades ss against ff. Fix:
a delay that holds its value over the corners (note 11.10).

**11.10 Clock delay in rppd (met at the four corners, reverted by note 11.16).** rppd stays within 0.94 to 1.08 of its tt value over the
corners (tc1 of 170 ppm/K, 10% process spread on the body and none on the contacts). Sized by hand on the
extracted netlist of commit 2d01429, Rdp and Rdn in rppd of w = 4 um and l = 1.55 um (118 ohm at tt) read 2.00,
-0.30, 0.80 and 1.18 ps at tt, ss, ss_cold and ff (hand runs pd118_CORNER), and in rppd of w = 2 um and
l = 0.76 um (133 ohm at tt, 125 to 144 ohm over the corners) 1.06 and -1.14 ps at tt and ss (p2w76_CORNER). The
narrower one keeps a larger share in the contacts and is drawn (commit d3a9ed8). DRC and LVS pass and the offset
bench on the extracted detector reads 1.42, -0.30, 0.40 and 0.64 ps (build/runs/pd_CORNER, and the same in the
whole signoff run, build/signoff/detector). The drawn resistor is about 27 um shorter than the rsil one, so each
gate node lost 1.5 to 2 fF of wiring, which leaves tt 0.36 ps above its hand run.

**11.11 Mismatch at ss on the extracted detector (open).** With the rppd delay the detector bench over 20 samples
(signoff's seeds) reads a sigma of 3.23 ps at ss, 1.29 ps at tt, 1.27 ps at ss_cold and 0.64 ps at ff on the
extracted detector (build/runs/mc_CORNER), against 1.37, 0.55, 0.54 and 0.35 ps on the schematic (note 4.12). The
ss samples lie between -8.01 and +4.07 ps and every one found both flips. The delay's form is not the cause. Three
of those samples rerun with the 100 ohm rsil delay and the same draws (build/runs/pair/rsil_N) lie as far from
that delay's nominal offset (-2.54 ps, build/runs/base_ss) as they do from -0.30 ps with rppd: -7.5 against -7.7,
-5.1 against -5.7 and +5.6 against +4.4 ps. The drawn wiring slows the master at ss (note 11.7), which stretches
the handover of note 4.6, so the fix belongs with the master's output and the buffer outputs' wiring, or with the
master's current and load (note 4.8), and the delay must be set again after either.

**11.12 Where the sigma at ss comes from (extracted detector).** Hand runs of the detector bench at ss with the
mismatch of one device group only, on samples 9 and 12 of signoff's seeds (all groups: -8.01 and +4.07 ps, nominal
-0.30 ps), move the flip from nominal by -4.88 and -1.81 ps with the master's latch pair, +1.66 and +2.98 ps with
its clock pair, -1.26 and -0.55 ps with its data pair, -0.15 and -0.26 ps with the buffers and -0.30 and +0.16 ps
with the slave, and +1.15 and +0.14 ps with every other device, among them the bench's clock stages and bias, the
mirror sampler, the master's loads and tail and the clock coupling (build/runs/attr/sN_GROUP; the other devices
keep their draws through grounded twins as in note 4.6). The groups do not add up: their sums are -3.78 and +0.66
ps against -7.71 and +4.37 ps, so the shifts grow together once the flip has moved. A 5 mV offset on the latch pair
moves the flip at ss by 2.97 ps on the extracted detector (build/runs/attr/nom_all_off_ss against note 11.10), 1.62
ps on the schematic and 3.86 ps on the schematic with the extracted wiring added as lumped capacitors. That
schematic reads a sigma of 3.23 ps over signoff's 20 seeds at ss, as the extracted detector does
(build/runs/attr/schfull_N). With only the master outputs' 19 to 20 fF added it reads 1.27 ps over the 12 samples
that flip within the sweep (schcap_N), because that load moves the flip by +9 ps and leaves the latch pair's shift
at 1.61 ps per 5 mV. Halving the master outputs' wiring on the extracted netlist likewise moves the flip by -6.2 ps
and leaves the shift at 3.02 ps (nom_s3_ss). The sigma follows the clock's edge at the gates: without the gate
nodes' wiring (gp, gn, cp, cn) the lumped schematic reads 1.91 ps, with it halved 2.48 ps, without the buffer
outputs' wiring 2.31 ps and without the master's emitter and tail wiring 2.86 ps over the 18 samples that flip
(sf_nogate_N, gh_N, sf_nobuf_N, sf_noem_N). Without the wiring of both the gate nodes and the buffer outputs it
reads 1.38 ps, as the bare schematic does (sf_nogb_N, mean flip +4.80 ps).

**11.13 Master outputs and slave inputs at the near ends (not kept).** The master's outputs were taken out at its
end next to the slave, and the slave's data and clock inputs at its end next to the master. The extracted master
outputs went from 20.0 and 18.5 fF to 18.2 and 20.0 fF, with the coupling between them up from 2.3 to 4.6 fF
because the two drops now run side by side, and the gate nodes from 26.9 and 29.1 fF to 26.2 and 27.5 fF. Most of
the outputs' wiring is inside the master (its output tracks across the latch and the drops over both device rows),
and note 11.12 shows that this load does not set the sigma. The script was restored.

**11.14 Master at 0.6 mA on 500 ohm (not kept).** With six tail units and 500 ohm loads on the extracted netlist
the flip at ss moves to +6.13 ps and a 5 mV latch offset moves it by 2.46 ps against 2.97 ps
(build/runs/attr/nom_s1_ss). On the lumped schematic of note 11.12, with the clock delay made 1.5 times longer
(rppd l = 1.14 um) to centre the flip (-0.33 ps), sigma at ss is 2.77 ps over 20 samples (mcM06_N), and 2.20 ps
with the gate nodes' wiring halved as well (ghM06_N). The slower master helps by about a seventh only.

**11.15 Four latch devices a side (not kept).** On the lumped schematic, four Nx=1 devices a side in the master's
latch pair with the clock delay doubled (rppd l = 1.52 um, flip at -0.08 ps) read a sigma of 2.62 ps at ss over 20
samples (mcL4_N), and 2.13 ps over 19 samples with the gate nodes' wiring halved, whose mean flip is +5.18 ps
(ghL4_N). One device a side on the extracted netlist moved the flip to -9.51 ps and the shift per 5 mV to 3.24 ps,
on a pair whose offset is larger by the square root of 2 (nom_s2_ss). None of the three levers reaches 1.67 ps
alone. The gate nodes and the buffer outputs together carry the sigma (note 11.12), so the next step is a sampler
whose clock coupling, delay and bias sit at the clock pairs, with short buffer outputs, and the clock delay set
again.

**11.16 The rppd clock delay moved the loop at ss one code above the model (reverted).** In the CI rehearsal of
commit c333ff1, with the rppd delay of note 11.10, the loop bench at ss cycled on P = 192 (-0.01 ps) and 193
(+4.26 ps), while the model from block decks, whose detector deck puts the flip at -1.05 ps at the pins, cycled
on 191 and 192. The approach from P = 193 then differs by a code, and model_agreement read 37.32% against 20%,
a row met with the rsil delay (17.83%, signoff sim run build/runs/ext_loop_ss, extracted). The in-loop detector
reads a code at -0.01 ps as early, so it flips at least 1 ps above the detector deck's figure, which the rsil
delay hid because its codes lay 1.5 ps clear of the flip. The rsil delay is restored, with its offset of +3.27 ps
at ff (note 11.8), until the detector deck and the loop agree at ss.

**11.17 Clock delay as rsil and rppd in series (attempt, not kept).** rsil alone cannot meet both ends: at
107 ohm the offset bench reads -3.42 ps at ss and +2.97 ps at ff (signoff sim runs build/runs/rs107_CORNER). The
clock delay was drawn as one chain of rsil and rppd in series (w = 2 um, joined on Metal1), sized to keep the
offset at ss near the -2.54 ps of the 100 ohm rsil delay. On the extracted detector with no mismatch the bench
reads, at tt, ss, ss_cold and ff (signoff sim runs in build/runs):

- 40 ohm rsil and 103 ohm rppd: 0.50, -2.85, -0.19 and 0.36 ps (mix40_CORNER).
- 40 ohm rsil and 100 ohm rppd, the shortest rppd (l = 0.5 um): 0.78, -2.55, 0.11 and 0.64 ps (mix40b_CORNER,
  and the same in the whole signoff run mix40b_signoff).
- 30 ohm rsil and 115 ohm rppd: 0.49, -2.54, -0.19 and 0.25 ps (mix30_CORNER, signoff run mix30_signoff).
- 26 ohm rsil and 121 ohm rppd: 0.49, -2.55, -0.50 and 0.26 ps (mix26_CORNER).
- 170 ohm rppd alone: -0.49, -2.85, -2.00 and -0.87 ps (pd170_CORNER).

DRC, LVS and pex pass in both signoff runs. The 40 and 100 ohm chain is drawn, because with it the model bench at
ss reads the same detector deck as with the rsil delay: flip -3.567 against -3.566 ps and band 1.446 against
1.447 ps (build/runs/mix40b_model_ss against main_model_ss). Its model offset moves from 0.386 to 0.192 ps only
because the buffer skew moves from 3.18 to 3.38 ps. The 30 and 115 ohm chain moves that deck's falling flip by
one 1 ps step (flip -3.082 ps, band 0.476 ps, mix30_model_ss). The loop bench with the 40 and 100 ohm chain
(signoff sim runs d8_loop_CORNER in worktrees beside the project, extracted) met every loop row at tt, ss and
ss_cold: static phase error +0.62, -1.85 and -1.17 ps, model agreement 3.94, 17.83 and 3.04%, the same cycle
codes at ss as with the rsil delay. At ff the transistors cycled over 106 and 107 (+0.96 ps), but the model from
the same decks cycled over three codes, 105 to 107, and model agreement read 22.28% against 20%. The schematic
with the chain read +1.01 ps at tt (signoff sim --schematic, run d8s_loop_tt), a shift of -0.39 ps. The chain is
not kept, because it fails a met row at ff; the rsil delay stays with its +3.275 ps at ff. ss also keeps only
0.45 ps of margin with it.
