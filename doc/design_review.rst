.. ----------------------------------------------------------------------------------------------------------
.. design_review.rst   Design review of the Cuydel plan: cases and fixes
.. ----------------------------------------------------------------------------------------------------------

Design review
=============

The plan was reviewed against the requirements before any circuit was designed. Each case below was worked
through the plan step by step, and the plan was fixed. A second reading of the plan added S1 and S2, the review of the first loop added R14 to R18, a reading of the loop's run folders at every corner added R19 to R24, and a review of CI's cost, the jitter method and the datasheet added R25 to R27. doc/review.md names the run or test that covers each case today.

The table lists each failing case, its severity, the fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - R1
     - A synchronous divider clear held while div_rst is high stops clk_upd, and the logic that would drop div_rst never sees another edge.
     - cold start hangs
     - A one-shot turns div_rst's rising edge into a two-cycle clear; div_rst launches on clk_upd's falling edge.
     - div16 bench
   * - R2
     - The reference is taken after IBUF, so the loop aligns ckret with IBUF's output: 17 to 30 ps of static error at the pins.
     - binding row missed
     - B_ref takes ckin at the pins; ckret carries a dummy IBUF load.
     - loop bench
   * - R3
     - Phase error wrapped to [0, T): a dither of -1 and +2 ps reads 499 and 2 ps.
     - false pass
     - Wrap into (-T/2, T/2] about the nearest reference edge.
     - unit tests
   * - R4
     - A search step at f = 16 moves the tap of a side carrying half the current: runt or doubled spine edges.
     - spine glitches
     - Search on interval boundaries, weights before the select when a side empties, select first when it fills.
     - handover bench
   * - R5
     - Threshold 2 with a latency of 3 dithers 1.5 steps and never settles within 10 ps with 6 ps of offset.
     - relock row missed
     - Threshold 2 only until the first reversal; lock needs the next 32 updates within 10 ps.
     - model (open)
   * - R6
     - A 524 ps line at 1.6 GHz still holds a rising change for two phases in three, so the out-of-range flag stays low.
     - flag missed
     - The search also finds the neighbouring falling change and checks their distance against the range.
     - logic bench
   * - R7
     - Register writes into a stopped clock are lost; P read bit by bit while stepping is torn; LOCK reads 1 with ckin stopped.
     - wrong register values
     - Staged fields taken at the first update, handshaken snapshot, clock-alive bit.
     - logic bench
   * - R8
     - WAKEWAIT of 8 updates (64 ns) is shorter than 100 ns of tail settling; the waking divider can miscount.
     - corrupted counts
     - bias_ready, and a latch clock gate opened from it.
     - bias bench, logic bench
   * - R9
     - A count frozen at -3 under threshold 4 meets threshold 2 at wake; GUARD 15 or P of 480 wraps the even select.
     - stuck or wrong step
     - The count clears when the threshold changes; fields bounded.
     - RTL test, logic bench
   * - R10
     - An HBT clock pair under HBT data pairs saturates below 1.87 V at -40 C, and 1.71 V at -40 C is in range.
     - latches fail cold
     - One HBT level on vcc with NMOS clock pairs; the ss_cold corner is locked.
     - every corner row
   * - R11
     - HBT pairs switch over +-44 mV of a 300 mV input, so the 32 currents step: largest step 3 to 5 times the mean.
     - fine step row missed
     - Each pair's current takes at least 1.5 Td from 10 to 90%.
     - line benches
   * - R12
     - A whole-loop transient of 480 ns is 20 to 40 minutes a corner; the 480-position line in the model benches adds hours.
     - CI over its time
     - Short characterisation decks, loops capped near 60 updates, CPU seconds printed, two-run form past 30 minutes.
     - CI time (partly open)
   * - R13
     - At threshold 2 and latency 3 the tracking bandwidth of a 1-step modulation is 0.108 to 0.118 of the update rate.
     - bandwidth row missed
     - Tracking threshold 4 to 15; threshold 2 only until the first reversal.
     - model (open)
   * - S1
     - Slow single-pole coarse cells multiply a pulse-width error about 2.1 times a cell at ss: 0.2 ps at tap 0 is 7% duty at tap 7.
     - duty row missed
     - DC blocked in every coarse cell (AC-coupled output stage); three settled stages at the same current.
     - tap_duty row
   * - S2
     - The fine-step row stitched from 16 tap delays and one weight curve misses the idle pair's coupling at a handover.
     - fine step understated
     - The line benches step the complete line through every position with the clock running.
     - line benches
   * - R14
     - A search step from 32k to 32(k+1) moves all 32 units from tap k to tap k+1; a switch between their edges leaves a pulse shorter than Td, about two runts a cold start.
     - spine glitches
     - A search step moves at most 15 units an update, so the other side's majority keeps the output's sign; the back-off stays one unit an update.
     - handover bench at 8 phases, logic bench
   * - R15
     - A transistor run of 3 or 4 updates reports the error of its preset, not where the detector settles.
     - false figure
     - A probe sets the preset; the transistor run starts a few steps off and runs until two reversals; static phase error is the mean after the first.
     - loop bench, every corner
   * - R16
     - Line decks at two corners and two frequencies, four loop corners, 112 mismatch samples, the model and the flow add to over 400 CPU minutes.
     - CI over its time
     - A CPU budget per bench summing to at most 300 minutes; line decks split to run side by side; the full sweep is a make target.
     - CI's printed times
   * - R17
     - Slow devices with fast rsil at -40 C and low supply, and fast and hot at low supply, were never run.
     - blocks untested at allowed corners
     - Each block's shortest bench runs once at the crossings; failures are mended and kept as rows, or listed.
     - make crossings
   * - R18
     - rsil and cap_cmim spread the line's RC 2.6 to 1: Td 57.6 ps at ff gives 864 ps, but 152 ps at ss gives a 5.04 ps mean step and 5.75 to 6.3 ps largest.
     - fine step row missed
     - One band with Td near 55 ps at ff and an interpolator ratio of at most 1.2 at ss; a band bit only after three recorded attempts.
     - line benches at ss and ff
   * - R19
     - At ss the codes walk 200 to 195 and back to 196 at TH_RELOCK 2 with latency 3; the mean of the four updates after the first reversal (-6.7 ps) still carries the overshoot, and at TH_TRACK 4 the cycle that follows lasts 16 updates or more (24 on three codes when one lies inside the detector's band).
     - false figure
     - Static phase error is the mean over the first whole limit cycle after LOCK on transistors, from a code change to the next change into the same code in the same direction; a run that ends first fails.
     - unit tests of measure.limit_cycle, loop bench at every corner
   * - R20
     - The loop bench's settling run and comparison use a line fitted to the transistor probe itself, so model_agreement compares the transistors with a fit to themselves, and the slew of the approach at TH_RELOCK 2 cannot show t_os or the band.
     - model never checked
     - The loop bench runs the model bench's block decks at its corner; only the drift comes from the probe. model_lock_error_ps compares the limit-cycle means.
     - loop bench at every corner
   * - R21
     - The loop bench at ff took 39 CPU minutes alone with seven cores idle for its last ten; on a machine three times slower that one run takes 105 to 125 minutes, past CI's 120.
     - CI does not land
     - Every bench run at most 30 CPU minutes and the sum at most 240 on 8 cores; the transistor run stops on its own limit cycle.
     - CI's printed CPU table (open, out of reach on this machine: ci_time, doc/failures.md 1.17)
   * - R22
     - cells/top/spine.sp instantiates spine_rep with m=2, which ngspice can drop without a word.
     - far-end swing halved unseen
     - The far-end pair is two instances of spine_rep.
     - spine bench at every corner
   * - R23
     - A run folder whose path holds a capital letter breaks the loop bench: ngspice lowercases the file name given to wrnodev, so the probe's state goes to a folder that does not exist.
     - bench fails for a user
     - ngspice runs in the run folder and every file it reads or writes there goes by a relative, lower-case name.
     - tests/test_loop_bench.py, with a real run in a folder named with capitals
   * - R24
     - The whole loop at ss stops at 239.94 ns with a time step too small in IBUF's input HBT, 120 ps after an update edge, from either start.
     - long runs at ss abort
     - The loop decks set minbreak to ngspice's own value, 5e-5 of the maximum step: with the mixed-signal devices it merges a breakpoint only within 1e-10 of the step, and a bridge edge due a rounding error past a time point asked for a step no solve survives.
     - make loop-full at ss; loop bench at ss
   * - R25
     - .ci/run of commit dfeb773 on a machine about twice as slow ran 172 minutes: the loop runs at ss_cold and ff and the line run at ss reached their limits, and eight met rows printed no figure.
     - CI does not land
     - CI's table counts every run and fault against 300 CPU minutes and 45 a run; the detector bench solves with KLU and reruns only a failed sample on ngspice's own solver; the standby bench starts from a saved state; the loop's warm start and latency 2 were measured and not kept.
     - CI's printed CPU table and budget line (open under ci_time)
   * - R26
     - The noise bench holds seventy stages at one balanced point, a DC-coupled amplifier of very high gain, so it reads the cascade; a 1 nF capacitor on vbn that the circuit lacks hides vbn, and ss prints no figure.
     - jitter figure meaningless
     - Each cell in a deck of its own with its real driver and load; impulse sensitivity from kicks on each crossing and .noise at each kick's point; shared sources added in sign; the model takes its sigma from the same decks.
     - noise bench at every corner, model bench's model_sigma_ps, tests/test_jitter.py
   * - R27
     - The datasheet takes its power from runs beside CI and its jitter from an older rehearsal, so no reader can tell which circuit its figures describe.
     - datasheet inconsistent
     - Every table of the datasheet is written from one sign-off folder by a script, and the plots are drawn from the same folder.
     - tests/test_datasheet.py, tests/test_results.py
