# Review findings and the runs that cover them

The plan's design review found thirteen faults (R1 to R13) and a second reading of the plan found two more
(S1, S2); the review of the first loop found five more (R14 to R18), a reading of the loop's run folders at every corner found six more (R19 to R24), and a review of CI's cost, the jitter method and the datasheet found three more (R25 to R27). The failing cases, their severity and their fixes are in doc/design_review.rst. The table below names,
for each finding, the bench, test or row that shows it fixed, or the open item in signoff/pending that holds it.

| Finding | Status | Shown by |
|---|---|---|
| R1 divider clear stops the logic clock | fixed in DIV16 and the sequencer | benches/div16.sp, row divider_clear at every corner: no update-clock period outside 0.45 to 1.5 times nominal through a clear. The sequencer launches div_rst from a falling-edge flop (rtl/sequencer.sv); the logic bench's divider stretches one low phase by two input cycles on the clear, and its cold-start cases check one clear a start |
| R2 reference taken after IBUF | fixed | cells/top/cuydel.sp (B_ref at the pins, dummy IBUF on ckret); the loop bench measures static phase error at the pins |
| R3 phase error wrapped to [0, T) | fixed | tests/test_measure.py: a -2/+1 ps dither in both orders gives -0.5 ps, a +-30 ps start reads 30 ps |
| R4 search step switches a loaded mux | fixed | benches/handover.sp, rows handover_pulse and handover_edges at every corner (search step, back-off walked one unit an update, carries both ways) |
| R5 relock band unreachable | fixed | TH_RELOCK until the first reversal, LOCK there (rtl/sequencer.sv); logic bench cases standby_relock and cold_start_* check the threshold and the mean error of the 32 updates after LOCK; the model bench's rows relock and cold_lock end at LOCK and need the next 32 updates' mean error within 10 ps, at every corner |
| R6 out-of-range flag misses a short line | fixed | logic bench case short_line, row logic_short_line: a 525 ps line at 1.6 GHz flags at six phases, the 825 ps line at none |
| R7 register crossings into a stopped clock | fixed | logic bench cases registers_clock_stopped, load_before_clock and torn_read, row logic_bench |
| R8 logic on a waking divider | partly | the latch clock gate opens two clean updates after bias_ready and closes on the standby acknowledge (rtl/clock_control.sv); logic bench case bias_late; DIV16 and C2C through standby on transistors are open under `standby` |
| R9 stale vote count, unbounded fields | fixed | rtl/vote_filter.sv clears the count when the threshold changes (tb/test_position_map.sv, logic bench case threshold_change_mid_count); every register field is clamped and flagged, never wrapped (same case) |
| R10 stacked latches without headroom cold | fixed | ss_cold is a corner of every row that runs at every corner (detector, driver, handover, divider, loop); each latch block's stack margin at ss_cold is in its banner |
| R11 interpolator steps too abrupt | fixed | benches/line.sp and benches/line16.sp print step_ratio over all 480 positions at ss and ff |
| R12 CI time | fixed | every bench prints cpu_seconds and .ci/run prints its total; the whole transistor loop passes 30 minutes a corner, so the loop bench runs the specification's two-run form (README, 3.3) and the whole loop is the make target loop-full |
| R13 bandwidth at threshold 2 | fixed | TH_TRACK is held within 4..15 by the register block (logic bench case threshold_change_mid_count); row bandwidth (model bench) at every corner, which also prints bandwidth_ratio_th2, the loop forced to threshold 2 (0.134 to 0.149 of the update rate in the model's runs, doc/model.md) |
| S1 duty error multiplied along the line | fixed | cells/cml_delay.sp blocks DC in every cell; row tap_duty (tap 15 with mismatch at ss and ff) |
| S2 stitched fine-step data | fixed | the line benches step the complete line through every position with the clock running, so handover steps and the idle pair's coupling are in fine_step_max_ps |
| R14 search step moves all 32 units | fixed | a search step moves at most 15 units an update (rtl/sequencer.sv, logic bench); benches/handover.sp changes codes at 8 phases of a period with the split search step, the back-off and the carries, rows handover_pulse and handover_edges at every corner (48.9% at tt and 46.1% at ss, no bad period, in the CI rehearsal of commit 0532cf2, schematic) |
| R15 a short transistor run reports its preset | fixed in the loop bench | two transistor probes set the preset (the second holds the first one's estimate, so the lock point is measured a step or two away); the transistor run starts two fine steps late of it, runs sixteen updates and fails unless P reverses with at least four updates after the first reversal; static phase error is the mean after the first reversal, and the same run carries the model comparison (cuydel/loop_bench.py, README 3.3). A second reversal is not required: after the first, LOCK raises the threshold to TH_TRACK 4, and the model puts the second reversal 8 to 13 updates later, which would add over 15 CPU minutes a corner |
| R16 CI's CPU time | partly | CI prints each bench's CPU minutes and the whole time (cuydel/cpu_table.py); the budget per bench is in README, 3.4; the loop bench keeps the sum over the 300 CPU minutes aimed at (open under `ci_time`) |
| R17 crossings never run | fixed | `make crossings` (benches/crossings.toml: slow and cold with fast passives, fast and hot with slow passives, fast and hot, all at low supply), results in doc/crossings.md: every block's bench ran at every crossing and every row judged there is met; the driver bench, which stopped at the first clock edge at 125 C, was mended (doc/failures.md 7.8) |
| R18 one band at ff and ss | fixed | graded interpolator units and halved keep-alive (doc/failures.md 3.10), the coarse cell's wider second-stage loads (2.7) and the mux decode (3.14): rows delay_range, delay_range_1g6, fine_step and fine_step_1g6 at their corners in CI (839.6 and 808.8 ps at ff, 5.996 and 5.702 ps at ss in the CI rehearsal of commit 3945202, schematic) |
| R19 static phase error read over four updates after the first reversal | fixed | the transistor run goes on through LOCK and the first whole limit cycle after it, where the co-simulation wrapper's monitor stops the deck, and static_phase_error_ps is the mean over that cycle (measure.limit_cycle: tests/test_measure.py walks a two-code and a three-code cycle from either side after an overshoot, a loss of lock, and a run that ends first, which fails); the bench prints the cycle's codes with their dwell and error |
| R20 the model held against a fit to the transistors | fixed | the loop bench runs the model bench's block decks at its corner (model/parameters.py) for the settling run and the comparison, and takes only the drift from the probe; it prints model_error_pct (the approach's slew) and model_lock_error_ps (limit-cycle means) |
| R21 CI on a machine three times slower | open, out of reach here (ci_time) | a whole limit cycle on transistors is 260 to 390 ns of run at 8 to 12 CPU s a ns, set by the 5 ps maximum step; no step, method or tolerance lever holds the figures, and a separate cycle bench does not shorten the longest run (doc/failures.md 1.16, 1.17) |
| R22 m= on the project's own spine_rep | fixed | cells/top/spine.sp repeats the instance; the spine bench reads the same swing, delay, settle and current at every corner (doc/failures.md 7.7) |
| R23 a run folder with capitals | fixed | ngspice runs in its run folder and writes by relative lower-case names (cuydel/loop_deck.py); tests/test_loop_bench.py checks the deck text and runs ngspice's wrnodev in a folder named with capitals; make loop16 ran in such a folder |
| R24 the whole loop aborts at ss | fixed | the loop decks set minbreak (doc/failures.md 1.15); the loop bench's run at ss, which now reaches 260 ns from its saved state, met the same abort at 261.94 ns before the fix |
| R25 a sign-off over 300 CPU minutes | partly, open under ci_time | CI's table (cuydel/cpu_table.py, the planted faults' reruns included) with its budget line; levers judged side by side: detector bench with KLU and a rerun on ngspice's own solver only where KLU fails (0.21 of its CPU at ss), standby from a saved state (0.72 at ff), the driver's rshunt (0.92 at ss), the loop's decks from a saved state with their thermal and substrate nodes free (0.26 of the operating point at tt, not side by side), the loop's transistor decks at nice 0 under a sign-off at nice 10 (0.58 of a loaded deck's wall time), the sigma decks longest first (order only, every figure equal by construction; tests/test_jitter.py); the loop's warm start (0.86 at ff) and latency 2 not kept, each for model agreement at tt (doc/failures.md 1.19 to 1.22, 7.9, 8.9, 9.19, 9.20) |
| R26 jitter read from a balanced cascade | partly | the noise bench measures each cell in a deck of its own (impulse sensitivity from kicks 3 ps apart, .noise at each kick's point), sums device noise in power and vbn, vcc and vdd in sign, prints the spacing check per cell, and the model bench prints model_sigma_ps from the same decks (doc/noise.md); open: the ss output deck (doc/failures.md 9.18) and the seeded second method's ratio (pending noise) |
| R27 a datasheet from several runs | fixed | cuydel/results.py and cuydel/datasheet.py write the datasheet's rows, power, jitter and block tables from one sign-off folder, and make plots draws the tuning curves, the lock transient and the phase noise by source from the same folder; tests/test_datasheet.py |
