# Cuydel jitter estimates

The forward path adds random jitter to the clock it delays, and the loop's limit cycle adds a deterministic
phase modulation at a fraction of the update rate. ngspice has no periodic noise analysis and its devices are
silent in transient, so every random-jitter figure below is an estimate from small-signal noise and simulated
sensitivities. The jitter of a noiseless transient is never given as random jitter.

## 1. Line random jitter

Every stage of the path at P = 240 (interval 7, eight units on each side of the interpolator) is taken at its
own crossing. When the clock input is held at its crossing, every stage of the path sits at that point at
once, so one operating point serves them all. A `.noise` run at each stage's output gives the mean-square
noise of that stage's own devices from 10 kHz to 100 GHz. Its root, divided by the stage's differential slope
at the crossing in a transient of the same path, is the stage's jitter. The stages add in power, and those on
one side of the interpolator are weighted by that side's share of the units (0.5 at P = 240).

The output is read once a period, so the whole stage bandwidth folds into the band up to half the clock rate
(1 GHz at 2.0 GHz). The figure therefore covers 10 kHz to 1 GHz of the output's jitter. Flicker noise below
10 kHz is left out.

Two corrections are made at the balanced point, because it holds the gain of every stage at once:

- vbn is held by 1 nF in the noise deck. Its noise is common to every tail, and at the balanced point it
  returned through the path's gain and swamped the stage under test.
- Each mux level takes the smaller of its two sides' figures when they differ by more than two in power. The
  odd side's last two levels read a peak of up to 1.8 uV/rtHz near 20 MHz, where the gain from the unselected
  late taps is largest. The same cells at the same bias on the even side stay below 25 nV/rtHz.

## 2. Charge kicks

The transient of the path carries 12 charge kicks at each of two nodes, one every third period, stepping
through the period. The delay change of the output per unit charge is the node's impulse sensitivity function
(ISF). With the stage's own noise taken as a white current across the node, S_i = v_n^2 / integral |Z|^2 df
(Z from an ac run at the balanced point), the ISF gives a jitter per edge of sqrt(S_i / 4 * integral of ISF^2
over a period). The bench prints its ratio to the slope figure for each node.

The table lists the kick nodes.

| Node | Kick | Stage |
|---|---|---|
| xline.c4 | 20 aC | output of coarse cell 4, shared by both sides |
| even | 0.3 fC | even input of the interpolator, across its 0.24 pF |

The path still drifts by a few hundred fs over the run as its couplings settle. Each output edge is taken
against the running median of the 13 edges of its own direction around it.

## 3. Deterministic and total jitter

The dither spur is taken from the phase-domain model at the bench's own corner. Its parameters come from the
model's own decks at 2.0 GHz (path, fixed and detector), and the RTL runs 640 updates from two fine steps off
the middle lock point. Over the whole limit cycles after LOCK the delay held at each update's code is
transformed, each line weighted by sinc(f T_update) for the hold, and the largest line gives dP in dBc.

    DJpp = (2/pi) 10^(dP/20) UI
    TJ   = 14.069 sigma + DJpp        at BER 1e-12

sigma is the line random jitter of section 1. The model's own detector sigma stays at its 0.5 ps estimate.

## 4. Bench

`signoff sim signoff/cuydel.toml noise --corner CORNER` runs the bench (cuydel/noise_bench.py). The kick
transient runs beside the noise deck and the model's decks, two ngspice processes at most. The bench prints the
figures below, each stage's noise, slope and jitter, the jitter by group and the kick check.

| Figure | Meaning |
|---|---|
| line_rj_ps | line random jitter, an estimate (section 1) |
| dither_spur_dbc | largest spur of the model's limit cycle |
| dj_pp_ps | DJpp from that spur |
| tj_ps | total jitter at BER 1e-12 |
| kick_ratio_cell4, kick_ratio_even | jitter from the ISF over jitter from the slope at the kick node |
| cpu_seconds | the bench's CPU, ngspice and the model included |

## 5. Figures at the corners

The table gives the bench's figures from `signoff sim` runs of the schematics at 2.0 GHz, P = 240. The row
limit is 0.5 ps for the line's random jitter, a stretch row; DJ and TJ carry no limit.

| Corner | line_rj_ps | dither_spur_dbc | dj_pp_ps | tj_ps | kick_ratio_cell4 | kick_ratio_even | CPU s | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 0.894 | -41.9 | 2.56 | 15.13 | 2.88 | 0.42 | 505 | build/h_noise/tt2 |
| ss | 4.339 | -31.3 | 8.66 | 69.70 | 3.17 | 0.076 | 516 | build/h_noise/ss1 |
| ff | 0.979 | -49.1 | 1.12 | 14.89 | 7.80 | 0.86 | 689 | build/h_noise/ff1 |

At tt the line's figure comes mostly from four places, each 0.25 to 0.54 ps: the coarse cells together, each
side's last mux level into the interpolator (0.51 ps before its weight of 0.5), the interpolator and the
driver's first stage. The slowest nodes carry the most, because the interpolator's inputs ramp at 0.86 mV/ps
across 0.24 pF. The model's limit cycle at tt runs 22 updates on three codes (P = 237 to 239), and its
largest spur lies at 5.68 MHz.

The kick check does not confirm the slope figure within a factor of three. At the coarse cell the ISF gives
2.9 times the slope figure, with 12 kicks 42 ps apart across a crossing of about 40 ps, so the ISF's peak is
sampled once or twice. At the interpolator's input it gives 0.42 times, because that node holds a kick for
most of a half-period and its noise is not the white current across one pole that the comparison assumes.
The line's figure is therefore an estimate within a factor of about three either way at tt.

At ss the figure is not confirmed. The interpolator gives 3.5 ps and each side's last mux level 2.5 ps before its
weight, and at the interpolator's input the kicks give 0.076 times the slope figure (0.19 ps against 2.54 ps).
The phase noise by source below (doc/phase_noise.png, from build/h_noise/ss1) shows where that figure comes
from: a narrow peak near 0.5 GHz in the interpolator and both last mux levels, and a step near 30 MHz in the
coarse cells and the interpolator. Neither shape belongs to a cell's own white and flicker noise, and both
are taken for errors of the balanced point, as in failure note 9.14. The slopes at ss are also about 2.5 times
lower than at tt (0.48 mV/ps at the interpolator's input), so every stage's figure grows by that much.

At ff the interpolator's input agrees within 15% (0.29 against 0.34 ps), while the coarse cell's ISF gives 7.8
times its slope figure, 0.30 against 0.04 ps, for the coarse sampling described above. At ff the bench took 689
CPU seconds, over the 600 aimed at, 447 of them in the kick transient and 131 in the model's decks.

At ss the model's limit cycle runs 24 updates on three codes (P = 238 to 240), with its largest spur at
5.21 MHz.

![Line phase noise by source at ss](phase_noise.png)
