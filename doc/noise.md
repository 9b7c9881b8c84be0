# Cuydel jitter estimates

The forward path adds random jitter to the clock it delays, and the loop's limit cycle adds a deterministic
phase modulation at a fraction of the update rate. ngspice has no periodic noise analysis and its devices are
silent in transient, so every random-jitter figure below is an estimate from simulated impulse sensitivities
and small-signal noise at bias points along the cycle. The jitter of a noiseless transient is never given as
random jitter.

## 1. Cell decks

Each cell of the path is measured in a deck of its own at the corner, behind its real driver and into its
real next stage, clocked at 2.0 GHz through 50 ohm with 30 ps edges (common/jitter.py). The decks are listed
in the table below.

| Deck | Cell under test | Driver | Load | Noisy nodes |
|---|---|---|---|---|
| ibuf | IBUF | the clock source | coarse cell 0 and its tap | output |
| cell | coarse cell | a coarse cell | a coarse cell and both taps | m1, m2, m3, b4, output |
| tap | tap buffer | a coarse cell | a first-level mux | output |
| mux1 | first mux level | a tap buffer | the second level | output |
| mux2 | second mux level | the first level | the third level | output |
| output | last mux levels, interpolator at P = 240, driver | second-level muxes | spine segment and repeater | even mux output, interpolator output, the driver's low-pass, coupling, slicing and output nodes |
| detector | detector reference buffer | the clock source, with IBUF | the sampler | buffer output |

The last mux levels, the interpolator and the driver share one deck, because each is the others' real driver
or load and the interpolator, three fifths of the devices, would otherwise run three times.

Every deck runs three times:

- A transient through a warm-up of 16 periods and one period more, which gives each noisy node's rising
  crossing and every node's voltage along it.
- The same transient with one charge kick a period, stepped across the rising crossing of each noisy node
  3 ps apart, over the times at which the node lies within 90% of its swing (at most 40 kicks a node). Each
  kick's delay change at the probe, the next stage's output, per unit charge, is the node's impulse
  sensitivity h(t). After the kicks the cell's own vbn, vcc and vdd are stepped by 2, 20 and 20 mV, each held
  12 periods, which gives the cell's delay sensitivity to each.
- `.noise` at each kick's time, with every node of the deck held at the transient's voltage there through
  1 MH. The inductors set the operating point and are open over the band. The node's own devices' output
  noise over the node's impedance (`.noise`'s output over its input-referred noise, the kick probe being the
  input) is an equivalent differential noise current, fitted as S(f) = W + K/f from 10 kHz to 100 MHz.

A cell's jitter per edge is the sum over its nodes of

    sigma_white^2   = 1/2 integral W(t) h(t)^2 dt
    sigma_flicker^2 = (integral h(t) sqrt(K(t)) dt)^2 ln(1 GHz / 10 kHz)

over the node's rising crossing. The flicker term takes the area of that lobe, whose sign does not change,
and not the mean over a period, whose two lobes cancel for a differential source. Each source's flicker
amplitude is taken as positive, so the term is an upper bound. The output is read once a period, so the
white part folds into the band up to half the clock rate. Nothing accumulates in a driven line, so no term
grows with the offset frequency.

## 2. The path

Device noise adds in power along the path at a position P. The coarse cells both sides share count with
weight 1, and every cell of one side (its extra coarse cell, tap buffer and three mux levels) with that side's
share of the units. The even last mux level is kicked through the interpolator at P = 240, where its side
holds half the units, so its figure is divided by that half. The interpolator's and driver's figures at
P = 240 serve every position.

The shared sources move every stage's delay the same way, so their sensitivities add in sign along the path
at P and multiply each source's rms noise:

| Source | Noise | From |
|---|---|---|
| vbn | bias_gen's own noise at vbn, 10 kHz to 1 GHz | `.noise` of bias_gen with the IP's 440 tail gates and 200 fF of wire, every node held at its point after a 60 ns transient from the supply ramp |
| vcc | 100 uV rms, white over the band | a stated assumption of the datasheet, not a simulation |
| vdd | 100 uV rms, white over the band | a stated assumption of the datasheet, not a simulation |

The line's random jitter is the root sum of the device and shared terms at P = 240 (line_rj_ps), and the bench
also gives the worst position over all 480 (line_rj_worst_ps). sigma at the detector is the line's figure and
both detector buffers' own in power. The reference clock's own jitter and the spine's are not counted.

## 3. Deterministic and total jitter

The dither spur is taken from the phase-domain model at the bench's own corner, its parameters from the model's
decks at 2.0 GHz and its sigma at the detector from section 2. The RTL runs 640 updates from two fine steps off
the middle lock point. Over the whole limit cycles after LOCK the delay held at each update's code is
transformed, each line weighted by sinc(f T_update) for the hold, and the largest line gives dP in dBc.

    DJpp = (2/pi) 10^(dP/20) UI
    TJ   = 14.069 sigma + DJpp        at BER 1e-12

sigma here is the line's random jitter at P = 240.

The model bench computes its own sigma at the detector with the same cell decks kicked 9 ps apart, prints it
as model_sigma_ps and uses it in the detector gain 2/(sqrt(2 pi) sigma) a decision. The loop bench keeps the
0.5 ps budget of model/parameters.py.

## 4. Bench

`signoff sim signoff/cuydel.toml noise --corner CORNER` runs the bench (cuydel/noise_bench.py), two decks at a
time. It prints each node's kicks, peak sensitivity, the sensitivity at the window's ends over its peak, and
its white and flicker parts, each deck's delay sensitivities and CPU, and the figures below.

| Figure | Meaning |
|---|---|
| line_rj_ps | line random jitter at P = 240, 10 kHz to 1 GHz, an estimate |
| line_rj_worst_ps, line_rj_worst_place | the same at the worst position, and that position |
| line_rj_devices_ps | the device part alone at P = 240 |
| cell_CELL_fs | one cell's device jitter per edge, side cells unweighted |
| spacing_change_CELL_pct | change of that figure when the kicks and bias points are 6 ps apart |
| vbn_noise_uv | bias_gen's rms noise at vbn over the band |
| detector_buffer_rj_ps, detector_sigma_ps | one detector buffer's jitter, and sigma at the detector |
| dither_spur_dbc, dj_pp_ps, tj_ps | largest spur of the model's limit cycle, DJpp and TJ |
| cpu_seconds | the bench's CPU, ngspice and the model included |

The second method runs the coarse cell with seeded white noise currents at its five nodes, each a pwl of
Gaussian samples 2 ps apart from a fixed seed, scaled along the period by the node's W(t) from `.noise` at the
bias points, so the shot noise follows the device currents. Over 300 periods the rms of the probe's edges
against a straight line is compared with the white part of the cell's figure. `make noise-seeded` runs it
(bench noise_seeded, no row). The bench also writes spectra.txt, the output's jitter density by source, from
which `make plots NOISE=...` draws doc/phase_noise.png.

## 5. Figures at the corners

The table gives the bench's figures from `signoff sim` runs of the schematics with the extracted detector at
2.0 GHz. The row limit is 0.5 ps for the line's random jitter at P = 240, a stretch row. DJ and TJ carry no limit.

| Corner | line_rj_ps | worst (P) | detector_sigma_ps | dither_spur_dbc | dj_pp_ps | tj_ps | CPU s | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 0.466 | 0.635 (479) | 0.471 | -46.2 | 1.56 | 8.11 | 893 | build/runs/n2_tt |
| ff | 0.588 | 0.781 (479) | 0.595 | -50.0 | 1.00 | 9.28 | 508 | build/runs/n3_ff |
| ss | 7.02 (not believed) | 7.09 (479) | 7.02 | -39.4 | 3.41 | 102.2 | 1144 | build/runs/n2_ss |

The tt and ss runs spent about 450 CPU s in a reduction that compared every pair of noise-vector names, since replaced;
the same tt data reduce in 11 s with the same figures, so the bench costs about 440 CPU s at tt. The ff run had the faster reduction. At ff IBUF's figure moved by 26% when the spacing was doubled, above the 10% aimed at. At ss the
output deck reads 6.4 ps at the driver, 2.7 ps at the interpolator and 0.8 ps at the last mux level, with
peak sensitivities 10 to 20 times those at tt (194 against 12 ps/fC at the driver's coupling node) and every
window end near its peak. The other cells at ss read 1.1 to 1.8 times their tt figures (coarse cell 215 fs,
tap buffer 165 fs). The output deck's figure at ss is taken for a fault of the kicks there, not for noise of
the cells, and is open. The model bench at tt computed model_sigma_ps = 0.497 from kicks 9 ps apart against
0.471 from the noise bench's 3 ps (signoff sim run build/runs/m2_tt), and its relock figure stayed at 75.9
updates.

The figures of the cells at tt are listed in the next table, each per edge and unweighted.

| Cell | Jitter (fs) | Change at 6 ps (%) | Own vbn (ps/V) |
|---|---|---|---|
| IBUF | 52 | 1.3 | -2.2 |
| coarse cell | 138 | 0.6 | -42.8 |
| tap buffer | 94 | 0.6 | -8.2 |
| first mux level | 60 | 0.6 | +0.7 |
| second mux level | 66 | 2.2 | -2.0 |
| last mux level | 42 | 3.3 | -17.3 with the interpolator and driver |
| interpolator | 67 | 8.7 | |
| driver | 170 | 0.1 | |
| detector buffer | 53 | 15.2 | +11.3 |

At tt the line's figure at P = 240 is 450 fs of device noise and 119 fs from vbn, whose path sensitivity is
-393 ps/V against 303 uV rms from bias_gen. The eight shared coarse cells give 390 fs of it, and the driver's
coupling node, at 119 fs, is the largest single node: its 2.5 kohm bias resistors sit on a node slewing slowly
after the low-pass. Flicker noise adds under 6 fs to any cell. The supplies add under 2 fs each at 100 uV rms.
At P = 479 the path holds fifteen coarse cells and the sixteenth at 31/32, and reads 0.635 ps.

The kick windows are the limit of the method. At the slow nodes (the last mux level into the ramp capacitors,
the interpolator, the driver's low-pass, the detector buffer) the sensitivity at a window's end is still 0.6
to 1 times its peak, because those nodes lie within 90% of their swing for longer than 40 kicks of 3 ps
cover. Those figures are low by the part of the lobe outside the window. The detector buffer's figure moves by
15% when the spacing is doubled, above the 10% aimed at.

![Line phase noise by source at tt](phase_noise.png)

The phase noise by source above (from build/runs/n2_tt) shows the white floor of the coarse cells at about
-139 dBc/Hz and bias_gen's noise at vbn above it below 10 MHz, falling past the tail gates' pole near 200 MHz.
