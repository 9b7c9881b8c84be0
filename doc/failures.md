# Design failures

Each note names the failure, its cause, the fix and the run. Figures are from schematic hand runs of the block's
own bench at the corner named, unless a note says otherwise. Tables of trials stay in the runs named.

## 1. Whole loop

**1.1 Operating point lost in the HBT thermal node.** With npn13G2 self-heating on (selft=1), the operating point
of the line, of the divider and of the whole loop failed at tt, because the temperature limiting function received
NaN, and gmin and source stepping both failed. Fix: selft=0 on every npn13G2 of the IP. No device of the IP
dissipates over 2 mW, so the error is a few kelvin at most.

**1.2 No DC operating point at full supply.** The dividers' latches and the one-shot, and the bandgap at ss and ff,
have no operating point that ngspice finds from static supplies, even with node sets on the bandgap and on every
latch. Fix: every deck that holds bias_gen or DIV16 ramps vcc and vdd from zero in 2 ns, and measures after the
bias has settled (vbn within 0.2% after 73 to 89 ns, bias_ready at 51 to 67 ns, before note 6.6).

**1.3 A space before a minus sign joined two vectors.** The loop deck wrote `v(lock) -i(vvcc)`, which ngspice reads
as one difference, so the waveform file had 7 columns for 9 vectors. Fix: currents are written as they are and
negated in the script, whose reader refuses a file with the wrong number of columns.

**1.4 Inline comments.** A `*` after a device's parameters is not a comment in ngspice, and the sign-off parser
took its last word as the subcircuit name. Fix: inline comments start with `$`.

**1.5 The whole loop on transistors takes over 30 minutes a corner.** The loop holds about 1,500 devices, and a 70
ns probe took 12 to 20 minutes of CPU on a loaded machine, so a 450 ns closed loop from a 30 ps start comes to over
an hour a corner. Fix: the loop bench runs the specification's two-run form, and the whole loop is the make target
loop-full.

**1.6 At ss the transistor run did not start in lock (open).** The probe ended at 70 ns while the bias and the 2.4
ns path still settled at ss, so the run read -94 ps at its first update and -13.5 ps mean over its last ten, and
its first correction moved P away from lock. Two causes are fixed since, the bias settling (note 6.6) and the lost
edges of the spine stand-in (note 7.4), but the loop at ss has not been rerun with both, and the detector and its
converter at ss are still to be checked inside the loop.

**1.7 At ff the transistor run aborted in the bandgap's start-up.** ngspice stopped at 19.5 ns with a time step too
small on an npn13G2 of the bandgap core. The start-up device pulled core_out to vss until the core carried current,
so the output PMOS drove vbg to 1.74 V at 18 to 20 ns with both core transistors saturated (bias bench at ff,
previous bias_gen). Fix: the bias_gen of note 6.6, with vbg peaking at 1.17 V at ff. The loop deck's first 40 ns at
ff, run by hand, then ran through with bias_ready rising at 13.4 ns, where it had stopped at 17.0 ns before.

**1.8 A probe deck saved a node that only the logic deck has.** With the codes held by resistors in place of the
logic, the deck still wrote v(div_rst), which exists only behind the logic's bridge, and ngspice stopped at the
write after 30 minutes of transient (loop bench at tt). Fix: both decks write the pin node v(div_rst_pin), and each
deck is run for 0.3 ns by hand before a long run.

**1.9 Two reversals do not fit a short transistor run.** After the first reversal the threshold goes from TH_RELOCK
2 to TH_TRACK 4, and the model puts the second reversal 8 to 13 updates later, over 15 CPU minutes more a corner at
12 to 14 CPU s a simulated ns. Fix: the transistor run took 20 updates from three steps late, failed unless at
least four followed the first reversal, and read the static phase error as their mean (since changed by notes 1.10
and 1.16).

**1.10 The transistor loop costs more than planned (open).** The loop deck with the logic ran at about 14 CPU s a
simulated ns against 7 to 9 assumed. Four time steps in five sit at the 5 ps maximum, which sets the cost, and a 10
ps maximum read -59.81 against -64.69 ps at the pins (hand runs build/hand/lev_*, schematic). KLU gave no gain with
the cores loaded and was removed (until note 1.18). Fix: later decks start from the first probe's node voltages
saved by wrnodev (build/hand/r40_tt). The earlier machine ran ngspice about 2.7 to 3.2 times slower than this one.

**1.11 The probe reads a path that has not settled.** In the loop bench at tt (build/signoff/loop_tt2, commit
63ab3f8) the probe at 44 ns put the lock point at P = 255.9, and the run's first update read 16.2 ps early. At ss
the returned edges still spread by 3.1 ps at 32 ns and 0.36 ps at 48 ns (build/hand/ss_noklu). Fix: the first probe
runs to 48 ns, both probes average their last 4 ns, and a second probe at the estimate measures the lock point,
113.9 at ff where extrapolation gave 120 (build/hand/probes_ff, schematic).

**1.12 The transistor run at ss aborted in KLU.** In the CI rehearsal of commit 0532cf2 the loop deck at ss stopped
at 248.4 ns with a time step too small on an HBT of MUX8E, as one interpolator weight moved. The same deck without
KLU ran to its end (255 ns, 4323 CPU s, run build/hand/ss_noklu, schematic), so a failed KLU solve was taken for
the cause. Fix: the loop decks used ngspice's own solver (note 1.10). The abort of note 1.15 has the same
signature, so a weight edge due just past a time point may have been the cause here too.

**1.13 The logic searched in a run from a saved state.** With a bias wait of one update (loop bench at tt,
build/signoff/loop_tt_1, schematic) the logic jumped from the preset P = 248 to the search's start, P = 64, and the
returned clock lost two edges, because the preset load takes about seven updates through the register handshake and
the divider clear ended before it. Fix: a bias wait of four updates (two with the 1 GHz host clock of note 1.10),
and the bench fails if the logic leaves the preset by over 16 positions. The run then tracked (build/hand/run_tt).

**1.14 The control pins glitch at the start of a run from a saved state (open).** d_cosim gives its outputs about
0.15 ns after the start, and until then the bridges leave every select and weight pin undefined. The returned clock
lost two edges in the first 3 ns at tt (build/signoff/loop_tt_1) and stopped for up to 4.7 ns at a time over the
first 11 ns at ss (build/signoff/loop_ss_1). Both losses fall before the divider clear, so no update window counts
them. Pins held at the preset's levels until the logic's first output would remove it.

**1.15 The whole loop at ss stopped where a weight's edge fell just past a time point.** The loop_full bench at ss
stopped at 239.94 ns, time step too small on IBUF's HBT (build/h_abort/base), because a weight pin's edge fell by
rounding 5.29e-22 s after a time point, and XSPICE merges the two only within 1e-10 of the maximum step. Fix:
minbreak 5e-5 of the maximum step (0.25 fs at 5 ps). From 40 ps early the run then reached 407 ns (hand run
build/h_abort/fix_e40, 3498 s): start error 31.09 ps, 21 held updates, static phase error -2.48 ps.

**1.16 Static phase error read over four updates after the first reversal (R19).** At ss the codes of the CI
rehearsal of commit 51e79c7 walked 200 to 195 and back to 196, and the four updates after the first reversal read
-6.7 ps, still carrying the overshoot. Fix: the transistor run goes on through LOCK and the first whole limit cycle
after it, which a monitor in the co-simulation wrapper detects, and at ss the cycle on 196 and 197 read -3.25 ps
(run loop_ss_b). The bench took 52 CPU minutes at tt and 79 at ff against 26 and 40, so ci_time stays open.

**1.17 No loop bench run with a whole transistor cycle fits 30 CPU minutes (R21, out of reach here).** The CI
rehearsal of commit 6d57078 took 401.9 CPU minutes, 256.5 in the loop bench. The 5 ps maximum step sets the time
points: a 10 ps step took 154 against 201 s but read +12.95 against +4.77 ps at the pins, gear took 222 s, and
reltol 2e-3 saved 3% of the iterations (hand runs build/h_cpu/s10, s5, gear and r2). A run through one cycle is 260
to 390 ns at 8 to 12 CPU s a ns, so none holds 30 CPU minutes at ff here, and ci_time stays open.

**1.18 The CI of commit 5e1ee02 did not finish within 7200 s.** Its spec check of signoff/cuydel.toml alone took
6376 s, its length set by the loop bench at ff. Fix, changing no figure: the model's block decks run side by side,
and the loop decks solve with KLU and rshunt = 1e12 ohm, for 11% (ff) to 18% (tt) less CPU (signoff sim runs
klu_loop_CORNER against build/runs/ext_loop_CORNER). The detector bench keeps ngspice's own solver, as with KLU its
sample 19 at ss found no operating point (CI rehearsal of commit 3945202). ci_time stays open (note 1.17).

**1.19 The loop run spends seven updates in the logic's start, and at ff it begins inside the detector's band
(open).** The preset 108 at ff lay 1.19 ps late of the flip against one fine step plus half the band (2.09 ps).
Tried: a wrapper that runs the start on its own clock with the pins held at the preset's levels, and a preset
placed from the flip, 4130 to 3533 CPU s at ff (runs before_ff, after_ff). Not kept: in the CI rehearsal of
commit 81c05cd the start one code further out read model_error_pct 23.25% at tt against 20%.

**1.20 The sign-off passed 300 CPU minutes (open).** The CI rehearsal of commit 3945202 summed 441 CPU minutes,
about 520 with the detector bench on ngspice's own solver, the loop bench alone 223. Attempts, each judged side by
side at one corner: the detector bench with KLU and a rerun on ngspice's own solver only where KLU fails, 2669 to
549 CPU s over 20 samples at ss with every offset equal (note 9.19); the loop's warm start, 4130 to 3533 CPU s at
ff, not kept (note 1.19); the standby bench from a saved state, 557.8 to 399.6 CPU s at ff, and the driver's rshunt, 464.1 to
427.4 at ss over eight samples (notes 9.20 and 7.9); latency 2 in the logic, 3510 to 3040 at tt, not kept (8.9).

**1.21 The CI of commit 6e617b0 did not finish within 7200 s (open).** On a machine 1.8 to 2.3 times slower than
that of note 1.20 the loop bench at ss_cold and ff passed signoff's 120 minutes; at ff it costs 20 CPU s a ns.
Fix, every figure equal: saved states leave thermal and substrate nodes free with noopiter, 67 against 260 s of
operating point at tt (hand runs step_a, step_e, schematic with the extracted detector); line and sigma decks run
side by side. The CI of commit bb5aa9b took 136 min 18 s, the loop at ss_cold and ff again stopped at 120 minutes.

**1.22 The loop's transistor decks shared their cores with side-by-side decks (open).** At tt the loop bench took
114 minutes for 97.1 CPU minutes (CI of commit bb5aa9b). Fix, every figure equal: CI runs the sign-off at nice 10
and those decks at nice 0; a 1 ns ff deck beside twelve busy processes took 59.8 against 102.8 s (hand runs n1, n0,
schematic, extracted detector). The CI of commit 733b6a5 finished the loop at every corner (119.0 minutes at ff) but
took 143 min 48 s; at ff a time point takes 5.6 to 6.7 Newton iterations whatever the step (hand runs h0 to h4).

## 2. Coarse line (cml_delay, cml_buf)

**2.1 One slow stage per cell multiplied pulse-width error.** A single RC stage with Td about 70 ps does not settle
within the 250 ps half period, so a 1 ps pulse-width error at the input read 60.4% at tap 15 at tt, and with
mismatch (ss, seed 1) tap 7 read 14%. Fix: three stages at part current (same 0.7 to 0.8 mA), and notes 2.2 and
2.3.

**2.2 Settled stages still failed at ss with mismatch.** The kit gives every npn13G2 a 10% area spread whatever its
size, so each stage's offset became a timing error carried down the DC-coupled line (tap 15 at 41 to 79% over four
seeds at ss). Fix: the output stage of every cell is AC-coupled (74 fF, 2.5 kohm, 0.19 ns) and biased from a
one-unit replica of the stage common mode. Tap 15 then reads 49.3 to 51.6% at ss and ff over four seeds with a 1 ps
input error.

**2.3 DC-coupled line had no operating point.** Thirty-four DC-coupled high-gain stages sat at a metastable point.
Fix: the AC coupling of note 2.2 limits a DC-coupled run to five stages.

**2.4 Corner spread of Td beyond the plan.** rsil has a tc1 of 3100 ppm/K and 14% process spread, so every
rsil-loaded delay moves about 2.8 to 1 between ss and ff. Fix: the stage capacitors were cut from 4.3 to 2.9 fF for
Td near 55 ps at ff, giving 55.5 ps at ff (range 831.4 ps at 2.0 GHz, line bench, run build/signoff/line_ff_5) and
156.5 ps at ss (run build/signoff/line_ss_1). The fine step at ss is then held by the interpolator's law (note
3.10).

**2.5 Steps at interval boundaries were the mux trees loading the line.** At ss the output departed at interval
boundaries by 8 to 27 ps and rang for about 12 periods (runs build/hand/diag_ss_*_2), because a mux input pair
loads its tap differently when selected and deselected (cell delay 160.8 against 155.2 ps at ss, build/hand/load),
and a select change kicked the taps. Fix: every tap drives the mux trees through a buffer of its own (cml_tap, 0.2
mA). The step from 415 to 417 then read 5.7 ps against 15.4 ps (build/hand/diag_ss_414_2_buf).

**2.6 A start at ss takes over 20 periods to settle.** At P = 0 the delay still moved 0.3 ps a period after 19
periods (run build/hand/plan_ss_2_0_66_u), against the 0.2 ps that the line bench allows. Fix: the line benches
hold a deck's first position for 20 periods at ss (21 at 2.0 GHz), after which P = 0 and P = 222 move by less than
0.2 ps a period (run build/signoff/line_ss_13). No deck starts at P = 444, which still moved 1.5 ps a period after
20 periods at 2.0 GHz (hand run build/ana/runs/B_10p).

**2.7 Range at 1.6 GHz, ff, 11 ps short.** With the four-stage cell of note 3.12 the line16 bench read 788.8 ps at
ff, because Td at ff is about 5% shorter at 1.6 GHz than at 2.0 GHz (note 3.10). Fix: the second stage's loads were
widened from 1 to 1.08 um at the same 1.5 kohm, with a peak at tap 14 of 4.01 ps at ss against 4.26 ps for the
output load (hand runs h_td/imp/s2 and w071). The range then read 808.7 ps (h_td/D_line16_ff), and the largest step
at 2.0 GHz, ss, 5.987 ps (first deck by hand, h_td/d0/D_d0_s5).

## 3. Mux and interpolator

**3.1 Complementary steering on one gate.** An NMOS to the odd pair and a PMOS to the even pair on the same wo hung
every unit node on the even tail (ratio 1.83 at tt). Fix: NMOS switches on both sides, the even one from a minimum
inverter.

**3.2 Pairs in high injection.** Nx = 1 pairs at 1.9 mA ran past peak fT, so delay followed weight (ratio 1.41 to
1.57). Fix: Nx = 3 pairs.

**3.3 Narrow switches starved the unit tails** (0.25 V of drain, 0.16 V at ss_cold). Fix: 1 um switches in two
fingers.

**3.4 Ramp capacitor.** 0.07 pF a side switched the pairs abruptly (ratio 1.42), and 0.18 to 0.25 pF grew the early
steps (1.29 to 1.35). Fix: 0.12 pF each way, ratio 1.14 to 1.25 over the corners.

**3.5 Output swing over 350 mV at ff** with bias_gen. Fix: 210 ohm loads.

**3.6 mux2 swing and tail headroom at ss_cold** (225 mV, tail at 0.31 V). Fix: 670 ohm loads and 12 um switches.

**3.7 Idle pairs with floating emitters.** A side of the interpolator with no unit, and a deselected mux pair, left
their emitters floating, so the pair charged them at every input edge like a peak detector for about 8 ns at ss (te
rose from 0.98 to 1.18 V at P = 416, run build/hand/diag_ss_414_2). Fix: a keep-alive of about 3 uA at ss (0.15/2
um on vbn) on each side of the interpolator (1/12 of a unit) and on each pair of every mux2 (1.6% of its tail). It
did not by itself remove the boundary departures (note 2.5), and note 3.10 halved it in the interpolator.

**3.8 Slow select edges made it worse (not kept).** Driving both switch gates from weak inverters (ramps of several
ns at ss) to soften the select kick turned the transient into a drift of the other side by up to 10 ps over 20 ns
(run build/hand/diag_ss_414_2_slow). The fast select was kept.

**3.9 A select change reached the other tree through vbn.** With the taps buffered, the active side still moved by
up to 3 ps for about 12 periods after the idle tree's select change, because the tail's drain kicks the shared gate
line through Cgd. A 2.4 pF capacitor on the bench's vbn removed it (settled within 0.1 ps after 8 periods, run
build/hand/diag_ss_414_2_bufdecap). Fix: each mux2 filters its own tail gate (2 kohm of rsil and 170 fF).

**3.10 The interpolation law at ss (attempts on range at ff against fine step at ss).** With the taps 112 degrees
apart at ss, 2.0 GHz, equal units stepped up to 6.70 ps against a mean of 4.89 (build/hand/plan_ss_2_0_66_u). Fix:
units graded against the measured law (shares 1.16 and 1.33 at the ends, 0.88 in the middle) and the interpolator's
keep-alive halved (w = 0.15 um, l = 4 um). The largest step at ss then read 5.85 ps at 2.0 GHz and 5.71 ps at 1.6
GHz (build/signoff/line_ss_13, line16_ss_11), but the range at ff, 1.6 GHz, 790.7 ps (line16_ff_11) until note 2.7.

**3.11 Select changes ring through the line at 2.0 GHz, ss.** In the CI rehearsal of commit 0532cf2 the line bench
at ss, 2.0 GHz, left every boundary from P = 256 up and P = 385 unsettled. At P = 384 a select change dropped vbn
by 1.0 mV for one period, and taps t9 to t14 then rang for about 10 periods (hand run build/ana/runs/D_probe384).
The bench now fails a position still moving after a 10-period hold, 39 at 2.0 GHz (build/signoff/line_ss_full) and
40 with a stiffer bias stand-in (line_stiff_ss), so the cells ring (open, note 3.12).

**3.12 The coarse cell rang at ss, 2.0 GHz, and the 10 ps step moved the top run.** The third deck at ss left 37
positions unsettled at a 10 ps step against 5 at 5 ps (hand runs h_line/d2_s10 and d2_s5), and a 5 ps displaced
input edge grew to 20.1 ps at tap 14 (h_line/imp_ss), because three stages did not settle within the half period at
ss. Fix: four stages with no capacitor across the loads, a peak of 4.4 ps (h_line/imp_P), and the line bench at 5
ps. The loop's model agreement then fell to 14.6% at tt (CI rehearsal of commit 51e79c7), not yet traced (open).

**3.13 A select change left the mux tail without a path.** P = 352 still moved by 0.28 ps in the last period of its
hold (ss, 2.0 GHz, h_ring/hand/base), because near the select's crossing neither switch of a mux2 conducted, and
its tail pulled charge from vbn. Fix: skewed switch gate drivers (2 um PMOS rise, 0.3/0.6 um NMOS fall, 1 um select
pull-down), and P = 352 moved 0.09 ps (h_ring/hand/v2). The line bench then left P = 416 and 448 unsettled by 0.22
and 0.27 ps (h_ring/L2_s5), where s0 switches the pairs of eight taps at once (open until note 3.14).

**3.14 A change of s0 alone rang the deep taps (fourth attempt: a first-level select decode).** With s0 on every
first-level cell, P = 416 and 448 stayed unsettled at ss, 2.0 GHz (note 3.13). Fix: mux8 decodes each first-level
select from s0, s1 and s2, so only the cells on and past the selected path, and the one the idle second-level cell
passes on, follow s0. The line bench at ss then left no position unsettled (run h_fine/LC_ss). Open: its largest
step, 5.996 ps at P = 50, comes from the loads of note 2.7 and is met by 4 fs, and the run took 2159.8 CPU s.

## 4. Detector

**4.1 Emitter-follower clock shift left the latch tails no room cold.** Fix: the clock reaches the NMOS clock pair
through 200 fF cap_cmim, biased at 0.63 vcc from an rsil divider (tail 0.30 V, clock pair 0.38 V at ss_cold).

**4.2 Master setup time was a 9 ps offset.** Fix: master at 0.8 mA on 375 ohm, and 50 ohm rsil (w = 2 um, for
current density) delaying the clock gates.

**4.3 Hysteresis between sweep directions** (about 1.3 ps), because the slave's data pair loads the master by a Cbc
that follows the held dec. Fix: the bench takes the mean of both directions.

**4.4 Mismatch offset (met at tt, ss_cold and ff by note 4.12).** The sigma read 1.9 ps over eight seeds at tt and
ss_cold against 1.67 ps. Switching mismatch off from the end of the instance order put about 1 ps each on the
master's data, latch and clock pairs (note 4.6 mends the method). Two devices a side made the master slow (6.8 ps
offset), so the clock delay must be retuned with them (note 4.12).

**4.5 Offset spread at ss (open, reduced by note 4.12).** The rehearsal's 2.25 ps over 19 samples at ss came from
the bench (note 9.9). With decisions sampled once a cycle the bench reads 2.90 ps at ss and 1.18 ps at tt (run
build/signoff/detector_s, schematic). Near the flip at ss the master's held value starts close to zero at the clock
edge and takes about 100 ps to resolve, so the band between the falling and the rising flip grows from about 1 ps
at tt to 2 to 3 ps at ss. The repair belongs with the detector's layout.

**4.6 Attribution at ss.** The kit draws no random number for a device with mm_ok=0, so the hand runs give each
device switched off a grounded twin with mm_ok=1 that takes its draw. One group on at a time at ss, the master's
latch pair alone gives 2.87 ps against 2.80 ps with all on (build/h_det/grp_ss), and a 5 mV offset on it moves the
flip by 2.6 ps at ss against 0.97 at tt. The clock gives the tail to the latch pair while the master's output is
still at -0.19 V of its 0.27 V, so the latch sits near balance for about 50 ps, a race on which both offsets act.

**4.7 Latch pairs of two and four devices a side, clock delay as it was.** The flip at ss moved from -4.5 to +3.4
ps with two a side and past the bench's sweep with four, because the added capacitance slows the master's output.
Two a side read 2.74 ps over 10 samples at ss (build/h_det/runs/vA, vB). Kept at two a side with the clock delay
retuned (note 4.12).

**4.8 Master current.** 1.2 mA on 250 ohm put the flip at -18.9 ps at ss, outside the sweep, and with two latch
devices a side the latch pair's shift grew to 3.4 ps per 5 mV (build/h_det/runs/vD, vE). 0.6 mA on 500 ohm cut it
to 2.0 ps per 5 mV, but 0.4 mA on 750 ohm put the flip outside the sweep (vS4, vS5). A faster master makes the race
more sensitive, so the master stays at 0.8 mA.

**4.9 Clock delay alone.** With the 50 ohm delay resistors at 0 and 100 ohm the flip at ss moved by +4 and -4.6 ps.
At 0 ohm sigma rose to 5.0 ps and one sample of 10 had no flip, and at 100 ohm five samples had none
(build/h_det/runs/vR0, vR100). The delay only centres the flip.

**4.10 Wider clock pairs.** Clock pairs of 20 um (ng=8), with and without 300 fF coupling, put the flip at -10 ps
at ss and left the latch pair's shift at 2.56 ps per 5 mV (build/h_det/runs/vG, vH). Incomplete steering of the
clock pair is not the cause. Dropped.

**4.11 Buffer edge rate.** The buffers at 1.0 mA on 300 ohm cut the shifts at ss to 2.0, 1.23 and 0.86 ps per 5 mV
(latch, clock, data). With the master at 0.6 mA as well and an 80 ohm delay, sigma at ss was still 2.49 ps over 20
samples (vT1). Two latch devices a side with the master at 0.8 mA and the 80 ohm delay read 2.24 ps (vU1), and with
the buffers at 1.2 mA on 250 ohm 1.95 ps (vU3).

**4.12 Faster buffers, two latch devices a side, 100 ohm clock delay (open at ss).** The buffers run at 1.2 mA on
250 ohm, the master's latch pair has two Nx=1 devices a side and the clock delay is 100 ohm, which centres the
flip. Over 20 samples sigma reads 1.37 ps at ss against 2.90 before, and the detector draws 4.72 mA at tt against
3.91 (runs build/h_det/final_ss and final_nom_tt, schematic). With --seed 2 ss reads 1.81 ps
(build/h_det/final_ss_seed2), so the row is still short at ss, and the next lever is the handover of note 4.6.

## 5. Divider

**5.1 Clock follower too low at ss_cold** (tail in triode, 200 mV swing). Fix: 16 um follower.

**5.2 Clear device lost to the clock pair at ff.** Fix: a CMOS enable in series with the clock pair and the clear
device beside it, so the tail goes wholly to one side.

**5.3 Starved tail at the end of a clear** (both outputs rose together, half-swing false clock). Fix:
make-before-break clear and enable from a short inverter chain.

**5.4 Runt on the first stage at release.** Fix: the slave is released about 100 ps before the master.

**5.5 Long stretched period** through the clear (11.5 ns of 8). Fix: the clear sets the count to 4 (10.0 ns).

**5.6 Shared clear sequencer missing from the bench netlist.** A bench takes from a cell's schematic only the
subcircuit named after the cell and those it uses, so the one sequencer kept beside cml_div2 for the four stages
was an unknown subcircuit in DIV16. Fix: the four stages and their one sequencer are the cell cml_counter, which
the driver bench also loads on IBUF as DIV16 does. With 163 PSP103 devices in place of 247, the div16 bench at ff
took 23.1 against 32.7 CPU s (runs cpu_new_ff_1 and cpu_base_ff_1 of signoff sim, schematic).

## 6. Bias

**6.1 vbg not flat** (+0.48 mV/K). Fix: R2 re-set from a temperature sweep (8.7 kohm with the four-device core).

**6.2 Ready threshold drifted with corner; comparator decided in triode; start-up released early at ff (a second
state with vbg at 0.34 V).** Fixes: threshold on the same mirror line as vbn, decision near 1 V through a follower,
start-up released by the core's own current.

**6.3 bias_ready followed vdd during the ramp and pulsed while checks raced.** Fix: core regulation and headroom
checks and a 15 ns rising-edge filter that starts not ready.

**6.4 vbg overshoot at power-up (open, handled).** vbg reached 1.3 V while vcc rose, and bias_ready waits for it.
Since note 6.6 it peaks at 1.14 to 1.17 V.

**6.5 Tail current spread follows rsil (open).** With I*R flat, a unit tail spans 67 uA (ss) to 147 uA (ff).

**6.6 Slow bandgap start-up, and ringing when sped up.** The core ran at 20 uA a side behind a 0.6 pF Miller
capacitor and slewed for 50 to 80 ns after the ramp, so bias_ready rose at 51.6 to 67.6 ns (bias bench, previous
design), and a faster core on the 8 kohm load rang for 20 ns at ff, its vbg pole near the loop's crossover. Fix: 80
uA a side, a 4 kohm load, 0.5 pF Miller with a 1 kohm nulling resistor, and a weaker start-up PMOS released by a
copy of the core current. vbn now settles by 11.3 to 19.6 ns, bias_ready rises at 13.4 to 24.4 ns.

**6.7 bias_ready rose before vbn had settled.** The ready sensor is one-sided and the core's checks do not see vbg
overshoot, so bias_ready rose up to 13 ns before vbn was within 0.5% while the core rang, and the filter ran 3.7 ns
at ff against 11.6 ns at ss. Fix: the filter discharges through a copy of the reference (5.4 ns at ff, 12.9 ns at
ss), and a boost charges the tail gates only up to 80% of the copy, so vbn approaches from below. bias_ready now
rises 2.2 to 4.8 ns after vbn settles from a cold ramp, and 1.7 to 11.7 ns after it at wake.

**6.8 Power of the faster bias (open).** Active power is 2.34 mW at tt (1.28 mW before), and standby 0.99 mW at tt
and 1.40 mW at ff (0.49 and 0.72 mW before), against the standby row of 1 mW for the whole IP, set by the 4 kohm
load and the core branches. Switching half the load off in standby saved 0.35 mW at tt, but the load step at wake
held vbn outside 0.5% for 12 ns, past bias_ready, so it was not kept.

**6.9 vbg spread at the new current density (open).** vbg reads 1.093 to 1.123 V over the corners (1.061 to 1.069 V
before), because R2 was set for 5 uA a device (note 6.1). It has to be set again from a temperature sweep.

**6.10 bias_ready rose before vbn had settled after a wake at ss and -40 C.** At slow_cold_fast_passives the wake
margin read -0.150 ns (bias bench, build/signoff/bias_scfp_0), because a PMOS on tails_on held sense at vdd in
standby, which set detect at 0.51 V there, under the nor4's threshold, and the filter alone timed bias_ready. Fix:
the standby hold is removed, so xpus pulls sense to vcc (detect 0.99 V) and the filter starts when the sensor first
reports. The margin then read 1.477 ns there and at least 2.680 ns elsewhere (build/signoff/bias_CORNER_1).

**6.11 Standby power over 1 mW at tt, ss_cold and ff (open).** The analog top in standby draws 1.185 mW at tt,
0.839 mW at ss, 1.141 mW at ss_cold and 1.699 mW at ff (standby bench, runs build/h_stby/sb_CORNER, schematic).
bias_gen alone draws 0.994 mW at tt (bias bench, build/h_stby/bias_tt), in the bandgap core, its 4 kohm output
branch and the reference copy, which stay on. It is not fixed, because bias_gen is in every loop run, and the row
needs the bandgap at a lower current in standby with the wake rows proved again (note 6.8).

**6.12 At wake the tails reach 0.5% of their current up to 10 ns after bias_ready (open, covered by WAKEWAIT).** A
probe tail settles within 0.5% at 22.2 ns into the wake at tt against bias_ready at 12.0 ns (standby bench, runs
build/h_stby/sb_CORNER), because a tail's current moves two to three times as much as vbn near its final value. The
logic waits WAKEWAIT (8 updates, 64 ns at 2.0 GHz) after the gate opens, so tracking resumes on settled tails, and
the held code's delay moved by at most 0.44 ps across standby.

## 7. Driver and spine stand-in

**7.1 Mismatch upstream set the duty** (46.3 to 54.5% at tt, 44.2 to 58.2% at ss). Fix: the driver input is
low-passed, AC-coupled and sliced at its mean (49.0 to 50.5% at tt over eight seeds).

**7.2 A DC-coupled RC spine multiplied duty error** (0.3% at the driver gave 35% at ckret). Fix: AC-coupled far end
on each segment, and ten two-stage repeaters for 1.0 ns at tt.

**7.3 Duty at ss with a bias that tracks rsil (open).** With 65 uA a tail unit at ss the driver's output reads 43.8
to 54.9% over eight samples, where the fixed 100 uA first used read 47.6 to 50.0%.

**7.4 The returned clock lost edges at ss.** With ten sections, each two 1 mA stages into a 150 fF and 1 kohm
segment, a segment left 88 mV at ss and 125 C, so the spine bench counted 24 far-end edges for 32. Fix: twenty
sections of about 47 ps, each one 0.3 mA stage into a 15 fF, 500 ohm, 15 fF segment, AC-coupled, because a stage's
gain is its swing over 2VT whatever its current, with a bandgap core of its own (spine_bias). All 32 edges then
arrived at every corner, with 289 mV at the far end at ss (thirty sections since note 7.6).

**7.5 The driver bench found no operating point at ss with mismatch.** In the CI rehearsal of commit 0532cf2, 7 of
the 8 mismatch samples at ss stopped at the transient's operating point (time step too small in IBUF) with every
supply at full value from time zero. Fix: the supplies ramp from zero in 2 ns as in the loop deck, the clock rides
on vcc until the ramp ends, the bias stand-in keeps a supply of its own, and duty is taken from 11.5 ns. All eight
samples at ss then ran and read 43.9 to 57.2% (run build/signoff/driver_ss_1, schematic), which is note 7.3.

**7.6 The returned clock rang after every code change at ss.** In the loop's transistor run at ss (CI rehearsal of
commit e9e0e93) each returned edge moved by up to 15 ps from period to period for about 20 periods after every fine
move, because a 0.3 mA repeater into 1 kohm did not settle within a half period at ss and 125 C (189 mV for 300),
so twenty of them amplified the step. Fix: each repeater at 0.6 mA into 500 ohm and thirty sections. The new row
spine_step_settle reads 3 periods at ss against 20 before (signoff sim runs spine3_ss and spine_old_ss).

**7.7 Fewer, longer sections rang at ss.** Fifteen sections with twice the wire each lost edges at ss (56 rising
edges for 82, run h_spine/hand/vA), and over twenty-three variants the settling at ss grew with the delay per
section and the number of sections, so thirty sections were kept. The far-end pair, one repeater with m=2 before,
is two instances, because ngspice can drop an m= on a subcircuit of the project's own without a word, and the spine
bench read the same swing, delay, settle and current (signoff sim runs spine_CORNER in build/runs).

**7.8 The driver bench stopped at the first clock edge at 125 C.** At both hot crossings ngspice stopped at 2.26 ns
with a time step too small in IBUF's input HBT, with or without KLU and with gear. By hand at fast_hot_low the deck
ran through that edge at a 5 ps maximum step and stopped at the bench's 10 ps (runs drv_fhl/p3 to p7, schematic).
Fix: the bench's maximum step is 5 ps. It then read 49.9 to 50.0% duty without mismatch at the three crossings
(make crossings, build/crossings), and 49.4 to 52.1% at tt over eight mismatch samples (run lc_drv).

**7.9 The driver bench's zero-supply operating point took a third of its run.** At ss, sample 4, about 21 of 71 CPU
s went to 4,223 iterations after a singular matrix at a resistor's inner node. Fix: rshunt = 1e12 ohm, 233
iterations and 1.1 s; the eight samples at ss read each duty within 0.0005% in 427.4 against 464.1 CPU s (runs
drv_oldhand_ss and drv_new_ss). A start from a nominal saved state was not kept: sample 4 read 46.93% at 3 ns and
46.40% at 6 ns against 46.49% from the ramp (hand runs build/prof/s4n), and a 10 ps step read 46.406%.

## 8. Logic

**8.1 A 49-bit d_cosim port was garbled.** The Icarus shim keeps one 32-bit word a port. Fix: two output vectors of
at most 32 bits, in declaration order.

**8.2 $isunknown on a concatenation over 64 bits** returned 1 for known values in Icarus 13. Fix: each vector on
its own.

**8.3 A split move while a select was pending moved 17 units at once.** In the code stage's first test the moves of
a search step down were taken while the filled side's select was still due, so the weights of two moves landed on
one update. Fix: the code stage gives ready only when its next edge writes the weights, and the sequencer takes a
search move, a return move or a back-off step only on ready.

**8.4 TH_TRACK was in force during the wake.** The relock flag was set only when tracking started, so the threshold
read 4 between standby exit and the end of WAKEWAIT (logic bench, case standby_relock), and the count would have
been cleared a second time at tracking start. Fix: the flag is set on entering standby.

**8.5 Writes just after the clock stopped went over as two requests.** The clock-alive bit fell only after 16 host
cycles (400 ns at 40 MHz), so the first write after the clock stopped was launched at once and the later ones
merged into a second request (logic bench, case registers_clock_stopped). Fix: ALIVE_CYCLES 8. Writes within that
window after a stop are still launched at once, and the values in force are right after both requests.

**8.6 The wrapper's load arrived after the search had started.** With a 200 MHz host clock and a bias wait of 2 or
3 updates, the preset load crossed to the update clock after the divider clear, so the search had already moved the
codes to the guard (tb/test_loop_wrapper.sv). Fix: a 500 MHz host clock in the wrapper, which stops once the load
is taken, and a bias wait of 3 (a 1 GHz host clock and a bias wait of 2 since note 1.10).

**8.7 An asynchronous reset held low from time 0 never reset.** A testbench variable initialised to 0 gives no
falling edge, so no flop of the wrapper left X. Fix: testbenches drive rst_n from unknown to 0, as ngspice's bridge
does at the start of a run.

**8.8 The release of rst_n failed a clock-gating hold check in the flow.** Synthesis turns the gate latch's reset
into its gate pin, nand(rst_n, clk_upd), so with an input delay on clk_upd the release was timed as a clock-gating
check, and ten delay cells still left -0.27 ns of hold at the fast corner (build/h_flow/try1). The release is
asynchronous and harmless there, because the latch's enable comes from flops that the same reset clears. Fix: a
false path from rst_n in the SDC.

**8.9 Latency 2 in the logic missed model agreement at tt (not kept).** The code stage took the codes of the next
P on the edge that takes it, so a decision reached the detector two updates later. The transistor run at tt then
cost 3040 against 3510 CPU s and held static phase error at +1.93 ps, but the model turned back at P = 240 where
the transistors went on to 239, so the approach's slew differed by 21.87% against 20% (run loop_tt_after), and
bandwidth at tt rose from 0.0857 to 0.0975 of 0.1 (model_tt_2). The logic stays at latency 3.

## 9. Benches

**9.1 Clock sources starting at a logic level heated one transistor of each pair** (self-heating drift read as duty
error and feed-through). Fix: clocks start at their common mode, and self-heating is off (note 1.1).

**9.2 rusage totaltime prints nothing in batch mode.** Fix: `rusage time`, whose last line is the total.

**9.3 A small print step capped the internal step** (2 ps print step: 85 s, 5 ps: 62 s for the same bench). Fix: a
5 ps maximum step where crossing accuracy matters (0.1 ps against 2 ps steps at tap 0), 10 ps elsewhere.

**9.4 Ideal bias in the block benches.** The first benches fed vbn from an ideal 100 uA source, which does not
track rsil (swing 445 mV at ss, 205 mV at ff), while bias_gen itself needs a supply ramp and 90 ns of settling in
every run. Fix: a stand-in of kit devices, (vcc - Vgs) over 9.4 kohm of rsil into a unit NMOS diode, which gives 65
uA at ss and 147 uA at ff as bias_gen does.

**9.5 Handover bench measured the start-up at ss.** The first code change came at 3 ns, inside the path's 7 ns
settling at ss, so pulses of 44% were start-up, not handover. Fix: the first change at 8 ns and pulses checked
after 7.5 ns, and the logic's one update between a select and its weights is kept.

**9.6 The 480-position line sweep does not fit CI.** It took 51 to 60 CPU minutes at ss and did not finish within
60 minutes at ff. Fix: the line benches run CI's positions as decks side by side (intervals 0 and 1 whole, every
boundary +-2 and P = 446 to 479 at ss, both ends alone at ff), and the whole sweep is make line-sweep.

**9.7 The first edge did not date the spine's delay.** The stand-in's chain of AC couplings forgets a static level,
so the first edge after the clock starts may appear a period early or late, and twenty couplings in cascade took
about 20 ns to settle (far-end duty 6 to 95% at ss over that time). Fix: the count window opens 20 ns after the
first edge, and the bench lifts one low half-period after the window, so the delay is the flight of that one long
pulse.

**9.8 Edges taken too early after a code change.** With a 3-period hold from the change, 43 of 156 positions failed
the 0.2 ps test at ss (run build/signoff/line_ss_1), because the edge right after a one-unit step is still off by
0.2 to 0.4 ps, and after a jump of 28 units between boundary groups the next positions moved by up to 9 ps. Fix: a
4-period hold from the change, and a 24-period warm-up after a jump.

**9.9 The detector bench took zero crossings of dec for decisions.** At ss the rising walk began while dec, left
high by the operating point, was still falling, so 15 of 19 walks took that drift for the flip and one never armed
(note 4.5). Fix: both runs start on the late side, where the operating point leaves dec, and the decision is dec
sampled 50 ps before each reference edge at the pins. Sigma over the 20 tt samples then read 1.18 ps against the
rehearsal's 1.07 at either rate and step (build/hand/slow, build/signoff/detector_s), which is the method's change.

**9.10 The taps bench took tap 15's duty before it settled.** At ss tap 15 undershoots to 47.6% near 10 ns, where
the bench took its period, and holds 48.2% from 12 ns on (sample 1, build/hand/taps_ss1_long). Fix: duty, swing and
current from 12 ns. The ss samples read 48.3 to 50.6%, 0.6 to 1.0% above the rehearsal, and the ff samples agree
with it to 0.02%.

**9.11 The plain benches took 237 CPU minutes in the rehearsal.** Fix: a 10 ps maximum step where only counts and
pulse widths matter and 5 ps where skews and delays are read, KLU where the figures agree, fewer saved vectors,
runs cut to what was measured to settle, and a select and its weights 4 periods apart in the handover bench in
place of 16. The figures held, the handover bench at ss reading 46.14% in 361 CPU s against 1213
(build/signoff/handover_ss). A 2-period hold between handover steps was dropped (shortest pulse 44.2% at ss).

**9.12 CI failed on its CPU table, not on a row.** The CI run of commit 4549e74 signed OPEN but exited 1, because
cuydel/cpu_table.py failed on every plain deck, which prints ngspice's "Total analysis time (seconds)" through
`rusage time`, not `cpu_seconds`. Fix: the table reads either line and lists, without failing, a run that printed
neither, since the sign-off judges the runs, and tests/test_cpu_table.py covers both lines and the listing.

**9.13 ngspice's per-device noise totals did not add up.** In the noise bench's first run the integrated totals of
IBUF's four devices came to 2.6e-3 V^2 against an output total of 1.6e-3 V^2, and a 150 ohm load read 4e-4 V^2
where its density gives 1e-7 (build/h_noise/t2), while the densities were consistent with the output's. Fix: the
bench writes each stage's device densities and integrates them itself.

**9.14 The balanced path's gain reached the stage under test.** With the clock held at its crossing every stage has
its gain at once, and the odd side's last two mux levels read up to 1.8 uV/rtHz near 20 MHz from their own devices,
even with vbn held by 1 nF (hand runs in build/h_noise/n3). Fix: vbn is held quiet, and a mux level over twice the
other side's power takes the other side's figure. Open: at ss a narrow peak near 0.5 GHz gave the line 4.34 ps
where the kicks at the interpolator's input give 0.076 of the slope figure (build/h_noise/ss1).

**9.15 Slopes by meas deriv on a let vector failed.** Every `meas tran ... deriv vd when vd=0` on a vector made by
`let` failed at tt, and the bench stopped after 313 s of transient (build/h_noise/tt1). Fix: the stage waveforms
are written out and the slopes taken in the bench. The path still drifted by 0.5 ps over 50 ns in that run, so each
edge is taken against a running median of its neighbours.

**9.16 The divider bench passed a clock that stopped.** With the clear one-shot's end term on the wrong polarity
(tests/faults/clear_end_polarity.patch) clk_upd stopped, div_rst never fell, and the bench failed to measure its
fall instead of counting the lost edges. Fix: a div_rst that never falls holds the clear to the end of the run, and
a clock whose last edge lies more than 1.5 update periods before the end counts one missing edge. The patched copy
then read missing_edges = 1 at tt and ss, and the clean circuit 0 at tt (signoff sim run build/runs/div16_tt).

**9.17 The noise bench at ss found no operating point (closed by 9.18).** In the CI rehearsal of commit c333ff1 every stage's
.noise at ss failed its operating point (timestep too small at xibuf.xqp), and the bench reached its 30-minute
limit. With the names deck's point as .nodeset every stage converged, but at about 55 s a stage, past the limit
again (signoff sim run build/signoff/cuydel.sim.noise at ss). Fix so far: the bench stops at the first failed
point. Open: a balanced point that converges without stepping, or one point for all stages.

**9.18 The balanced cascade read the cascade, not the cells, and its ss output deck still misreads (open).** The
old bench held seventy stages at one balanced point with a 1 nF capacitor on vbn that the circuit lacks. Fix: each
cell in a deck of its own with its real driver and load, kicks 3 ps apart on each crossing, .noise at each kick's
point with every node held through 1 MH inductors (223 points from 61 to 2.8 s, run dev), edges from a cubic fit.
Open: at ss the output deck reads 6.4 ps at the driver, ten to twenty times tt's sensitivity (run n2_ss).

**9.19 The detector bench's KLU rerun fired on warnings and voided a good run.** KLU's singular-matrix warning
during gmin stepping reran ss sample 2, which had solved (29.6 against 240 CPU s, run try_ss2), and a printed line
naming the failed KLU deck made signoff void sample 19 although its figures were good (after2_ss). Fix: only a
failed operating point, transient or figure reruns the deck, told by solver_reruns and solver.log alone.

**9.20 An operating point from a held state cost more than the ramp it replaced.** With 1,534 held nodes the
standby deck's point took 38 s with KLU and 59 s without, and plain Newton failed within 100 iterations. Fix:
noopiter, and the thermal and HBT substrate nodes left free, 40.2 to 13.0 s (hand runs build/prof/e1 to e10); the
standby bench from its saved state then cost 399.6 against 557.8 CPU s at ff with every figure equal (sb_new_ff).

## 10. Model

Figures in these notes are from hand runs of the model's decks and from runs of the model bench, on the schematics,
at tt unless a note names another corner.

**10.1 The first parameter deck ran over the bench's CPU budget.** The forward path, the whole spine stand-in and
the detector, stepped through 16 positions in one 26 ns transient, took 221 CPU s at 2.0 GHz, so two frequencies
alone passed the 8 CPU minutes that the model bench may take at a corner. Fix: the path deck is the line bench's
forward path, 13 positions after a 3 ns warm-up (101 CPU s, see 10.8 for its present form), and the spine and the
detector's buffers run once, in a deck of their own behind a coarse cell (14 CPU s).

**10.2 The spine stand-in settles too slowly for a short deck.** At ss the sections start one after another and
ckret's period still moved by 3 ps at 30 ns, so the first model run at ss stopped on an edge that came 668 ps late.
Fix: the fixed deck starts the clock from its common mode, so that every coupling capacitor starts balanced, and
runs the driver into three sections for 12 ns (14 CPU s at ss), the spine being the first and last section and
eight times the middle one (28 with thirty sections), 1015.5 ps at tt against 1013.1 ps for the whole stand-in.

**10.3 The driver's delay depends on what drives it.** It read 61.1 ps behind a coarse cell and 54.0 ps behind the
interpolator (2.0 GHz). Fix: the driver's delay comes from the path deck at each frequency.

**10.4 A spliced handover made a flat step.** The departure from the stitched curve measured next to a boundary
(-2.5 ps at P = 222 and 223 in a first run) was added at those two positions alone, which left a step of 0.09 ps
between P = 221 and 222. Fix: the departure tapers to zero over four positions into the interval.

**10.5 Handover steps move with the deck's schedule (open).** The step from P = 255 to 256 read 0.47 ps in a run
with a 6 ns warm-up and a unit every fourth, and 2.82 ps with 3 ns and every eighth, and the step into 224 read
3.03 and 2.47 ps. The model takes each handover from its own run, so the position-to-position detail near a
boundary is known to about 2 ps.

**10.6 The -3 dB point moved with the ratio grid.** At threshold 4 and half a fine step of amplitude |H| rises and
falls more than once over the ratio, so the first fall through -3 dB read 0.1015 of the update rate on a coarse
grid and 0.081 on a finer one for the same run of updates. Fix: the bandwidth is the last fall through -3 dB, an
upper bound, and amplitudes below two fine steps at the two lowest thresholds run at least 480 updates a ratio,
against 160, so the limit cycle leaks less into the lock-in.

**10.7 The detector holds its decision over a band, 2.5 ps wide at ss.** The detector deck's walk of +-6 ps at ss
started inside the band with dec still high from the operating point, and a wider walk read a flip at each of dec's
short dips near the flip point. Fix: the walk covers +-12 ps at 1 ps a cycle, dec is read half a period after each
returned edge and must hold the new state twice running, and the plant keeps its last decision inside the band. The
flips read -3.7 and -6.2 ps at ss (1.3 and -0.3 ps at tt).

**10.8 At ss and 2.0 GHz the forward path had not settled and its output alternated.** The first position, read at
7 ns, was still moving 7 ps a period, and after the handover at P = 256 the output's edges alternated by up to 12
ps from cycle to cycle, so single edges gave a stitched line with steps of -12 to +14 ps. Fix: an 8 ns warm-up,
three periods a position read from the mean of its last two edges, and the interval's points at 2 and 30 units
dropped to pay for it. The model bench then took 8.0 to 11.3 CPU minutes a corner (ss, ff), see 10.9.

**10.9 The model bench took about 650 CPU s a corner, a quarter of it in the RTL.** At tt the path decks took 217
and 235 CPU s with most steps at their 5 ps limit, and the closed-loop runs 158 CPU s, 40% of it in the harness's
check of the weight code for X. Fix: KLU and 10 ps steps in the path decks, the codes read as integers, cocotb's
host clock run in its GPI layer, and each tracking threshold above 4 run at one frequency. With eight cores busy
the bench took 314 to 472 CPU s a corner (ss, ss_cold), against the 300 aimed at (open).

**10.10 The bias deck stopped on a slow wake.** bias_ready had 150 ns to rise after the supply ramp and 70 ns after
the wake, so a wake slowed to a microsecond stopped the model bench with no figure, although a wake of 1.28 us
alone fails the relock row. Fix: 1.5 us for each, with steps of up to 1 ns. The bias time then reads within 0.6 ns
of 0.1 ns steps at tt, and the deck still costs 6 to 7 CPU s.

**10.11 LOCK falls during a drift that the loop still holds (open).** At tt, 2.0 GHz and threshold 4, a ramp of
0.733 ps an update kept the error at the pins within 9.18 ps, but its run of eight steps the same way raised loss
of lock, and LOCK read low until the ramp turned (model bench, run build/h_stby/model_tt). Single ramps by hand
kept LOCK up to 0.29 ps an update and lost it from 0.44 ps (build/h_stby/drift_try/slow), where the filter no
longer reverses within eight steps. So LOL can rise at tt for a steady drift of 55 ps a microsecond.

**10.12 At ss no drift rate held the error within 10 ps.** The drift figure took the largest error at the pins over
each ramp, and at ss the limit cycle alone spans 10.39 ps at threshold 4, so even 0.077 ps an update read 11.46 ps
and the bench printed a rate of zero (run build/h_stby/model_ss). Fix: the error is the mean over 32 updates, as in
the relock and cold-lock rows, so the figure measures the loop's lag and not its dither, which is printed on its
own. It now reads 0.779, 0.620 and 0.635 ps an update at tt, ss and ff (runs model_tt2, model_ss2 and model_ff2).

## 11. Layout

**11.1 Serial rsil segments overlapped.** The rsil PCell's SegmentSpacing is the segments' pitch, not their gap, so
1 um put w = 1 um segments edge to edge and w = 0.5 um segments 0.14 um apart (EXTBlock, ContBar and Metal1 spacing
in the KLayout deck). Fix: a pitch of w + 0.8 um.

**11.2 npn13G2 units 7 um apart broke the pSD spacing** (0.30 against 0.31 um between the units' rings). Fix: a 7.4
um pitch.

**11.3 Close pins of one net.** Dummy HBTs and dummy NMOS at the row ends put vss vias 0.3 um apart (Via3 spacing
and Metal4 notches). Fix: a dummy has its terminals joined inside its own cell, and drops of one net closer than a
via pitch share one via with the Metal4 between them filled.

**11.4 LVS refused the schematic's wire loads** (Cwp, Cwn and Cwg, ideal capacitors). Fix: make layout writes the
schematic for LVS without them, and the extracted wires take their place.

**11.5 Extracted rsil chains read above the schematic (open).** LVS adds up a chain's segments, but every segment
is simulated with its own two heads of rzspec / w, so a chain of N reads (N - 1) 2 rzspec / w more, 2.4% for the
buffer and master loads (2 segments), 3.6% for the slave loads (4 segments) and about 3% for the gate bias and the
vck divider. Shortening the segments to pay for it fails LVS by more than 1%.

**11.6 The extracted HBTs ran with self-heating.** Magic's netlist gives every npn13G2 only nx, so the kit's
default selft=1 replaces the schematic's selft=0, and ngspice reports a NaN in the temperature limiter at ss. With
selft=0 put back by hand the offset at ss moved by 0.1 ps (build/h_lay/hand_e1 against offset2_ss), but the loop
deck would meet the NaN again. Fix: the project extracts its own netlist (layout/extracted.py), Magic's with
selft=0 added to each npn13G2 and nothing else changed, which both configurations name as the extracted netlist.

**11.7 Wiring moved the offset at ss by about -8 ps (open).** With no mismatch the offset bench read -12.73 ps at
ss on the extracted detector of commit c3a3381 (signoff run, build/signoff/detector) against -4.67 ps on the
schematic (build/h_lay/offset_*_sch). The drawn wiring is about ten times the schematic's estimates (35 to 40 fF on
each buffer output against 4 fF), and a redraw that halved the buffer outputs' load gained nothing at ss (-12.73
ps, build/h_lay/offset3_ss). The clock delay (Rdp, Rdn) must be set again on the extracted detector.

**11.8 Offset at ff just outside on the redrawn detector (open: met by note 11.10, which was reverted by note
11.16).** With the 250 ohm buffer loads, two-device master latch pairs and 100 ohm clock delay drawn (commit
d9adc42), DRC and LVS pass, and the offset bench with no mismatch reads 2.63, -2.52, 2.62 and 3.27 ps at tt, ss,
ss_cold and ff on the extracted detector against a limit of 3 ps (signoff run, build/h_lay2/full_spec). The ss
shortfall of 11.7 is gone, but the clock delay must still be set on the extracted detector.

**11.9 The rsil clock delay moved ss against the other corners.** With the delay resistors shorted the offset bench
reads 8.73, 7.16, 8.05 and 6.91 ps at tt, ss, ss_cold and ff (hand runs build/runs/hand/rd0_CORNER, extracted
netlist of commit 2d01429), so the master's setup time moves by less than 2 ps over the corners. The 100 ohm rsil
delay took off 5.97, 9.70, 5.43 and 3.63 ps, following rsil's 99, 147, 89 and 68 ohm, so a longer or shorter rsil
delay only trades ss against ff. Fix: a delay that holds its value over the corners (note 11.10).

**11.10 Clock delay in rppd (met at the four corners, reverted by note 11.16).** rppd stays within 0.94 to 1.08 of
its tt value over the corners (tc1 of 170 ppm/K, 10% process spread on the body and none on the contacts). Rdp and
Rdn in rppd of w = 2 um and l = 0.76 um (133 ohm at tt), sized by hand on the extracted netlist, are drawn (commit
d3a9ed8), and DRC and LVS pass. The offset bench on the extracted detector reads 1.42, -0.30, 0.40 and 0.64 ps at
tt, ss, ss_cold and ff (build/runs/pd_CORNER, and the same in the whole signoff run, build/signoff/detector).

**11.11 Mismatch at ss on the extracted detector (open).** With the rppd delay the detector bench over 20 samples
reads a sigma of 3.23, 1.29, 1.27 and 0.64 ps at ss, tt, ss_cold and ff on the extracted detector
(build/runs/mc_CORNER), against 1.37 ps at ss on the schematic (note 4.12). Three ss samples rerun with the rsil
delay lie as far from its nominal offset (build/runs/pair/rsil_N), so the delay's form is not the cause. The drawn
wiring slows the master at ss (note 11.7), so the fix belongs with the master and its wiring.

**11.12 Where the sigma at ss comes from (extracted detector).** A 5 mV offset on the master's latch pair moves the
flip at ss by 2.97 ps on the extracted detector (build/runs/attr/nom_all_off_ss) against 1.62 ps on the schematic.
The schematic with the extracted wiring lumped reads the same sigma of 3.23 ps at ss over signoff's 20 seeds
(build/runs/attr/schfull_N), and 1.38 ps without the wiring of the gate nodes (gp, gn, cp, cn) and the buffer
outputs, as the bare schematic does (sf_nogb_N). The clock's edge at the gates therefore sets the sigma.

**11.13 Master outputs and slave inputs at the near ends (not kept).** The master's outputs were taken out at its
end next to the slave, and the slave's data and clock inputs at its end next to the master. The extracted master
outputs went only from 20.0 and 18.5 fF to 18.2 and 20.0 fF, because most of their wiring is inside the master, and
note 11.12 shows that this load does not set the sigma. The script was restored.

**11.14 Master at 0.6 mA on 500 ohm (not kept).** With six tail units and 500 ohm loads a 5 mV latch offset moves
the flip at ss by 2.46 ps against 2.97 ps on the extracted netlist (build/runs/attr/nom_s1_ss). On the lumped
schematic of note 11.12, with the clock delay 1.5 times longer to centre the flip, sigma at ss is 2.77 ps over 20
samples (mcM06_N), and 2.20 ps with the gate nodes' wiring halved as well (ghM06_N). The slower master helps by
about a seventh only.

**11.15 Four latch devices a side (not kept).** On the lumped schematic, four Nx=1 devices a side in the master's
latch pair with the clock delay doubled read a sigma of 2.62 ps at ss over 20 samples (mcL4_N), and 2.13 ps over 19
samples with the gate nodes' wiring halved (ghL4_N). None of the three levers reaches 1.67 ps alone. The gate nodes
and the buffer outputs together carry the sigma (note 11.12), so the next step is a sampler whose clock coupling,
delay and bias sit at the clock pairs, with short buffer outputs, and the clock delay set again.

**11.16 The rppd clock delay moved the loop at ss one code above the model (reverted).** In the CI rehearsal of
commit c333ff1 the loop bench at ss with the rppd delay cycled on P = 192 and 193 and the model from block decks on
191 and 192, so model_agreement read 37.32% against 20%, a row met with the rsil delay (17.83%, signoff sim run
build/runs/ext_loop_ss). The in-loop detector flips at least 1 ps above the detector deck's figure, which the rsil
delay hid. Fix: the rsil delay is restored, with its +3.27 ps at ff (note 11.8), until the two agree at ss.

**11.17 Clock delay as rsil and rppd in series (attempt, not kept).** At 107 ohm rsil alone reads -3.42 ps at ss
and +2.97 ps at ff (signoff sim runs build/runs/rs107_CORNER). A chain of 40 ohm rsil and 100 ohm rppd read 0.78,
-2.55, 0.11 and 0.64 ps at tt, ss, ss_cold and ff on the extracted detector, with DRC, LVS and pex passing (signoff
run mix40b_signoff), but at ff the model from the same decks cycled over three codes and model_agreement read
22.28% against 20% (signoff sim runs d8_loop_CORNER). The rsil delay stays, with its +3.275 ps at ff.

**11.18 A Metal1 notch beside each dummy NMOS's gate bar.** The dummy's 0.4 um gate bar was 0.2 um from the first
source strip over 3 um, in one merged shape, against 0.22 um beside a line wider than 0.3 um (M1.e), at all eight
dummies; the kit's deck measures M1.e only between shapes, so it passed. Fix: a 0.36 um bar 0.24 um from the strip,
and `make layout` checks these rules inside a shape too (layout/wide_spacing.py). The signoff run of detector.toml
passes DRC and LVS, with the extracted offsets unchanged (-2.54 to +3.275 ps, build/signoff/detector).
