# Cuydel jitter estimates

The forward path adds random jitter to the clock it delays, and the loop's limit cycle adds a deterministic
phase modulation at a fraction of the update rate. ngspice has no periodic noise analysis and its devices are
silent in transient, so every random-jitter figure below is an estimate from simulated impulse sensitivities
and small-signal noise at bias points along the cycle. The jitter of a noiseless transient is never given as
random jitter.

## 1. Cell decks

Each cell of the path is measured in a deck of its own at the corner, behind its real driver and into its
real next stage, clocked at 2.0 GHz through 50 ohm with 30 ps edges (common/jitter.py). The clock starts
halfway through an edge, so the operating point is balanced and every coupling capacitor starts near its
settled charge. The decks are listed in the table below.

| Deck | Cell under test | Driver | Load | Noisy nodes | Probe |
|---|---|---|---|---|---|
| ibuf | IBUF | the clock source | coarse cell 0 and its tap | output | coarse cell 0's output |
| cell | coarse cell | a coarse cell | a coarse cell and both taps | m1, m2, m3, b4, output | the next cell's output |
| tap | tap buffer | a coarse cell | a first-level mux | output | the mux's output |
| mux1 | first mux level | a tap buffer | the second level | output | the next level's output |
| mux2 | second mux level | the first level | the third level | output | the next level's output |
| output | last mux levels, interpolator at P = 240, driver | second-level muxes | spine segment and repeater | even mux output, interpolator output, the driver's low-pass, coupling, slicing and output nodes | the segment's far end, ahead of its coupling |
| detector | detector reference buffer | the clock source, with IBUF | the sampler | buffer output | buffer output |

The last mux levels, the interpolator and the driver share one deck, because each is the others' real driver
or load and the interpolator, three fifths of the devices, would otherwise run three times.

Every deck runs three times:

- A transient through a warm-up of 16 periods (56 in the output deck, whose spine segment forgets the start
  more slowly) and two periods more, which gives each noisy node's crossings and every node's voltage along
  the period.
- The same transient with charge kicks. Each node is kicked at offsets spanning one whole period, from a
  quarter period before its rising crossing. The offsets are dense across the 90% window of both crossings
  (8 steps, 12 in IBUF and the mux levels, 16 in the detector, and 3 to 6 steps of at most 35 to 50 ps on the
  smooth lobes of the couplings, the last mux level, the interpolator and the low-pass) and grow by a factor
  of 2 between them. Each
  offset is kicked once with each sign, and each kick is followed over the probe's edges of both directions
  for as many periods as it still moves them, listed below. The odd part of a pair, per unit charge, is the
  node's impulse sensitivity h(t) on each edge it reaches. After the kicks the cell's own vbn, vcc and vdd
  are stepped by 2, 20 and 20 mV, each held 12 periods, which gives the cell's delay sensitivity to each.
- `.noise` at each kick offset, with every node of the deck held at the transient's voltage there through
  1 MH. The inductors set the operating point and are open over the band. The node's own devices' output
  noise over the node's impedance (`.noise`'s output over its input-referred noise, the kick probe being the
  input) is an equivalent differential noise current, fitted as S(f) = W + K/f from 10 kHz to 100 MHz.

The kick runs set chgtol to 1e-18 C. The step control treats charge errors below chgtol as exact, and its
default, 10 fC, is over a hundred times a kick, so at 5 ps steps the kicks of one node read from nothing to
twice their neighbours in turn. With 1e-18 C the odd part reads within 2% of a run at 1 ps steps. IBUF's and
the detector's kicks move their probes by under 100 fs, and those two decks take 1 ps steps and one kick an
offset.

The periods each kick is followed over are set by the couplings behind the node, as the table below gives.

| Node | Periods followed | Memory |
|---|---|---|
| IBUF, every coarse cell node | 3 | the next cell's base coupling, 74 fF on 2.5 kohm |
| mux levels 1 and 2, driver output | 2 | |
| last mux level | 10 | a change of duty, still 5.1% of the peak eight periods on at ss |
| interpolator, driver low-pass | 4 | the driver's coupling, reached as a change of duty |
| driver coupling | 6 | its own 225 fF on 2.5 kohm, about 0.8 ns at ss and 125 C |
| driver slicing stage | 3 | |
| tap buffer, detector buffer | 1 | |

A cell's jitter per edge, the mean of a rising and a falling edge, is the sum over its nodes of

    sigma_white^2   = 1/2 sum_edges integral W(t) h_edge(t)^2 dt
    sigma_flicker^2 = (integral h(t) sqrt(K(t)) dt)^2 ln(1 GHz / 10 kHz)

over the period of offsets, with h_edge the sensitivity on one probe edge. The flicker area is taken over the
edges of one direction, where the lobe keeps its sign, and not over both, whose lobes cancel for a
differential source. Each source's flicker amplitude is taken as positive, so the term is an upper bound. The
output is read once a period, so the white part folds into the band up to half the clock rate. Nothing
accumulates in a driven line, so no term grows with the offset frequency.

Three checks void a deck's figure. A kick's sensitivity on the edges in the last quarter of the periods it is
followed over must be below 5% of the node's peak. The probe's unkicked edge must move by at most 20 fs from
the last warm-up periods to the periods after the kicks. Every probe edge must be found where it is expected.

## 2. The path

Device noise adds in power along the path at a position P. The coarse cells both sides share count with
weight 1, and every cell of one side (its extra coarse cell, tap buffer and three mux levels) with that side's
share of the units. The even last mux level is kicked through the interpolator at P = 240, where its side
holds half the units, so its figure is divided by that half. The interpolator's and driver's figures at
P = 240 serve every position.

The shared sources move every stage's delay the same way, so their sensitivities add in sign along the path
at P and multiply each source's rms noise, as the table below gives.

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

The model bench computes its own sigma at the detector with the same cell decks and half the points across
each window, prints it as model_sigma_ps and uses it in the detector gain 2/(sqrt(2 pi) sigma) a decision. The
loop bench keeps the 0.5 ps budget of model/parameters.py.

## 4. Bench

`signoff sim signoff/cuydel.toml noise --corner CORNER` runs the bench (cuydel/noise_bench.py), two decks at a
time, the output deck first. It prints each node's kick offsets, peak sensitivity, its sensitivity at the end
of the edges followed and its even part over the peak, its white and flicker parts, each deck's delay
sensitivities, reference drift and CPU, and the figures below.

| Figure | Meaning |
|---|---|
| line_rj_ps | line random jitter at P = 240, 10 kHz to 1 GHz, an estimate |
| line_rj_worst_ps, line_rj_worst_place | the same at the worst position, and that position |
| line_rj_devices_ps | the device part alone at P = 240 |
| cell_CELL_fs | one cell's device jitter per edge, side cells unweighted |
| spacing_change_CELL_pct | change of that figure from every other kick offset, twice the spacing |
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

Only ss has run with this method so far. The table gives the bench's figures from the `signoff sim` run of the
schematics with the extracted detector at 2.0 GHz. The row limit is 0.5 ps for the line's random jitter at
P = 240, a stretch row, and every figure is an estimate. DJ and TJ carry no limit.

| Corner | line_rj_ps | of it, devices | worst (P) | detector_sigma_ps | dither_spur_dbc | dj_pp_ps | tj_ps | CPU s | Run |
|---|---|---|---|---|---|---|---|---|---|
| ss | 1.266 | 1.226 | 1.686 (479) | 1.269 | -40.2 | 3.12 | 20.9 | 1264 | build/runs/ns9_ss |

The earlier figures (0.466, 7.02, 0.438 and 0.588 ps at tt, ss, ss_cold and ff) came from kicks that the step
control did not resolve and, at ss, from a reference that had not settled, and are withdrawn. The 7.02 ps at ss
was the output deck's reference drift of 8 ps read over each kick's charge.

The cells' figures at ss are listed in the next table, each per edge and unweighted, from the same run. Every
node's sensitivity had fallen below 3.3% of its peak by the end of the edges followed, and the probe's
unkicked edge moved by at most 11.8 fs.

| Cell | Jitter (fs) | Change at twice the spacing (%) | Own vbn (ps/V) |
|---|---|---|---|
| IBUF | 18 | 6.7 | -0.3 |
| coarse cell | 330 | 3.9 | -104.6 |
| tap buffer | 189 | 2.4 | -13.0 |
| first mux level | 89 | 1.0 | -0.6 |
| second mux level | 67 | 2.6 | -2.7 |
| last mux level | 529 | 0.1 | +35.3 with the interpolator and driver |
| interpolator | 228 | 3.0 | |
| driver | 623 | 3.3 | |
| detector buffer | 63 | 6.5 | +11.9 |

At ss the coarse cell's five nodes each give 130 to 170 fs, close to kT/C of their 15 fF nodes at 125 C over
a slew of about 5 mV/ps, and the eight cells both sides share dominate the line. The driver reads 623 fs
because it slices a small signal: at ss and 125 C its low-pass keeps about 75 mV, and the low-pass node
(368 fs) and the coupling node (458 fs) sit on 500 ohm and 2.5 kohm at a slew under 1 mV/ps. The last mux
level drives the interpolator's ramp capacitors, and at ss its sensitivity spans the whole period. vbn adds
316 fs through a path sensitivity of -870 ps/V. tt, ss_cold and ff, the model bench's sigma at ss and the
seeded check have not yet run with this method, so the comparison of ss with ss_cold is open. The first tt
run (build/runs/ns9_tt) stopped on its own check: the coarse cell's m1 still read 7.6% of its peak at the end
of two periods, and m1 is now followed over three, as the other nodes of the cell are.

![Line phase noise by source at tt](phase_noise.png)

The phase noise by source above is from the earlier method (build/runs/n2_tt) and is to be redrawn from a tt
run of this one.
