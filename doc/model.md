# Cuydel phase-domain model

The model closes the deskew loop in the phase domain around the logic itself. The RTL runs in Icarus under
cocotb (model/harness.py), and the plant (model/plant.py) answers each update's decision for the codes that
the RTL drives:

    e[n]   = wrap(D_fix + D(P[n-L]) + s[n] - D_ref)          into (-T/2, T/2]
    x[n]   = e[n] + t_os + sigma N(0,1)
    dec[n] = [x[n] > 0]    where |x[n]| > b/2, else dec[n-1]

e is the skew at the sampler's inputs; the error at the pins is e less the difference of the two detector
buffers (skew). The latency L is the logic's own, three updates. s[n] is a step or a drift of the loop's delay.
b is the band over which the detector keeps its last decision; with b = 0 the decision is the plain sign.

## 1. Parameters

Every parameter comes from short decks that the model bench runs on the IP's cells at the corner under test
(model/parameters.py), side by side, one ngspice process a deck. The table lists them.

| Parameter | Deck | Measured |
|---|---|---|
| tap delays t0 to t15 | path, each frequency | ckin at the pins to each tap, edges followed cell by cell |
| interpolator curve h(f) | path, 2.0 GHz | interval 7 at units 1, 10, 18, 26 and 31, normalised between its end taps |
| handover steps | path, each frequency | P = 222 to 225 and 255 to 258, both select sides |
| D(P) | stitched | A_k + (A_(k+1) - A_k) h(f), with A_k the tap delay and its side's mux delay |
| D_fix | path and fixed | driver behind the interpolator, spine stand-in (the first and last section and 28 times a middle one), returned-clock buffer |
| D_ref | fixed | reference buffer of the detector |
| t_os | detector | flip of dec as the returned clock walks up and back, mean of both, at the sampler's inputs |
| b | detector | distance between the two flips |
| sigma | cell decks of the path and the detector buffer (common/path_noise.py) | the returned clock's random jitter at P = 240 and both buffers' own, in power, from kicks 9 ps apart, an estimate; the loop bench's model keeps the 0.5 ps budget |
| bias time, wake time | bias | bias_gen from the loop deck's 2 ns supply ramp; tails_on rising to bias_ready |

Each position of the path deck is held three periods after an 8 ns warm-up and read from the mean of its
last two edges, because at ss and 2.0 GHz the output alternates from one edge to the next after a handover.
The path decks run with KLU and steps of at most 10 ps. At tt and ss this moved no fine step by more than
0.14 ps against 5 ps steps and the default solver, and D(P) by 0.4 to 6.5 ps, which only moves the lock
point that every case sets through its drift. The fixed and detector decks keep 5 ps steps, because at 10 ps the
buffers' skew moved by 0.8 ps and the detector's flip by one step of its walk. The bias deck gives bias_ready
1.5 us to rise after the supply ramp and after the wake, so a wake slow enough to cost the relock row still
reads as a figure.

At 1.6 GHz the path deck runs the handovers alone and takes the interior of h from 2.0 GHz. The departure
from the stitched curve measured beside each handover is applied at every handover of the same side. The block
benches' tail bias stand-in feeds every deck but the bias deck.

ngspice devices are silent in transient, so sigma is not simulated. With sigma small against the fine step the
decisions are a sign and the model runs them as such. The linear view (model/linear.py) takes the detector
gain K_bb = 2/(sqrt(2 pi) sigma) per decision and a loop gain K_bb times the fine step over the threshold per
update; at 0.5 ps and a 3 ps step that gain is over 1, so the linear view does not hold and is printed only.

## 2. Figures

The model bench (`signoff sim signoff/cuydel.toml model --corner CORNER`) prints the figures below, each the
worst over 1.6 and 2.0 GHz, both step directions and the lock point's place in the range. Seeds are fixed.

| Figure | Case |
|---|---|
| relock_updates | locked from a preset, standby, an 80 ps step of the loop's delay, wake; update periods from standby exit to LOCK with the next 32 updates' mean error at the pins within 10 ps; lock points low, middle and high in the range, 120 ps of line either side |
| cold_lock_us | reset release to LOCK with the same check, the bias time and the logic's bias wait included; eight lock points over the first period of delay above the guard |
| bandwidth_ratio | -3 dB of the delay the loop puts in against a sinusoidal drift, as a fraction of the update rate; the highest ratio still tracked at -3 dB, over TH_TRACK 4 to 15 at the middle place and amplitudes of 0.5, 1, 2 and 4 fine steps, TH_TRACK 4 also at the low and high places and half a step off a code; TH_TRACK 4 runs at both frequencies, the others at one each (5, 7 to 15 odd at 2.0 GHz, 6 to 14 even at 1.6 GHz) |
| relock_mean_error_ps, relock_dither_pp_ps | the 32 updates after the relock's LOCK |
| bandwidth_ratio_th2, held_dither_pp_th2_ps | the tracking threshold forced to 2 inside the logic, whose register refuses it |
| relock_codes_held | 1 when every relock case keeps the codes in force unchanged through standby and the wake, until tracking resumes |
| drift_rate_ps_per_update, drift_rate_ps_per_us | 2.0 GHz, middle place, TH_TRACK 4: the largest rate of a ramp in the loop's delay, 160 updates up and 160 back, over which the mean error at the pins over any 32 updates stays within 10 ps; bisected six times below one fine step an update, a datasheet figure with no row |

## 3. Use from the loop bench

`model.loop.step_trace(parameters, preset, updates, folder, drift=0.0, seed=1)` runs the RTL around the
plant from a loaded preset and returns the per-update error, position and lock. `model.loop.matching_drift`
gives the drift that starts the model at the transistor run's first error, and
`model.parameters.measure_corner` with `model.parameters.parameters` gives the parameter set at the corner.

## 4. Figures at the corners

The table gives the model bench's figures at each corner from `signoff sim` runs of the schematics, with
sigma the 0.5 ps estimate. The limits are the specification's: relock at most 128 updates, cold lock at most
4 us, bandwidth at most 0.1 of the update rate. CPU seconds were taken with the machine's eight cores busy.

| Corner | relock_updates | cold_lock_us | bandwidth_ratio | bandwidth_ratio_th2 | relock_mean_error_ps | CPU s | Run |
|---|---|---|---|---|---|---|---|
| tt | 77.9 | 3.024 | 0.0857 | 0.140 | 1.22 | 384 | model_tt_final |
| ss | 54.6 | 2.474 | 0.0826 | 0.144 | 6.45 | 314 | model_ss_final |
| ss_cold | 80.9 | 2.884 | 0.0810 | 0.135 | 0.97 | 472 | model_ss_cold_final |
| ff | 118.9 | 3.324 | 0.0833 | 0.132 | 1.72 | 428 | model_ff_final |

The bandwidth at half a fine step depends on the detector noise drawn, and each case draws its own seed, so a
change in the list of cases moves it: at ss an earlier run read 0.0916. Relock is slowest at ff, where the fine
step is smallest (1.66 ps at 1.6 GHz), so an 80 ps step takes the most steps at threshold 2. Forced to
threshold 2, the loop tracks past a tenth of the update rate at every corner, which is why the register holds
TH_TRACK at 4 or more.

The relock cases cover both signs of the 80 ps step at the three places and both frequencies, and each pays
the wake that the bias deck measures at the corner (14.07 ns at tt, after 100 ns of standby). The codes in
force change once after standby is asserted, when a step that the filter had already decided lands, and then
hold until tracking resumes. The table gives the drift figures at each corner (runs h_stby/model_tt2,
model_ss2, model_ss_cold2 and model_ff2, schematic).

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| drift_rate_ps_per_update | 0.779 | 0.620 | 0.812 | 0.635 |
| drift_rate_ps_per_us | 97.37 | 77.48 | 101.54 | 79.32 |
| fine_step_mean_2g0_ps | 2.933 | 4.959 | 2.736 | 1.766 |
| held_dither_pp_th4_ps | 6.920 | 10.387 | 6.924 | 3.820 |
| relock_updates | 77.9 | 55.9 | 80.9 | 118.9 |
| relock_codes_held | 1 | 1 | 1 | 1 |
| wake_time_ns | 14.07 | 20.47 | 10.55 | 9.19 |
| CPU s, decks and loop | 135 + 35 | 115 + 40 | 163 + 35 | 201 + 38 |

At tt, ss_cold and ff the largest rate held is 0.27 to 0.36 of the mean fine step an update, above the slew of
threshold 4 (a quarter), because LOCK falls after eight steps the same way and the logic then tracks at
TH_RELOCK until the ramp turns. At ss the rate is an eighth of a step an update, because the mean error at the lock point
already uses most of the 10 ps there. A ramp stops at its first mean error over 10 ps, and the tries are
printed as comments.

### 4.1 Deck settings

The path decks' 10 ps steps and KLU, and the split of the tracking thresholds over the two frequencies, were
checked against 5 ps steps with the default solver and every threshold at both frequencies. The table
compares the two at tt and ss. The fixed, detector and bias decks gave the same buffers, flip and band in
both, and the bias times moved by at most 0.6 ns.

| Figure | tt, 5 ps | tt, 10 ps | ss, 5 ps | ss, 10 ps |
|---|---|---|---|---|
| fine_step_mean_2g0_ps | 2.9450 | 2.9534 | 4.8832 | 4.8889 |
| fine_step_max_2g0_ps | 5.0700 | 5.1641 | 11.0771 | 10.9705 |
| fine_step_min_2g0_ps | 2.0891 | 1.9818 | 3.3575 | 3.4130 |
| fine_step_mean_1g6_ps | 2.8673 | 2.8779 | 4.9475 | 4.9537 |
| fine_step_max_1g6_ps | 5.1897 | 5.1711 | 9.8691 | 9.8755 |
| fine_step_min_1g6_ps | 2.0968 | 2.1344 | 3.7273 | 3.7593 |
| delay_range_2g0_ps | 1410.65 | 1414.70 | 2339.07 | 2341.78 |
| delay_range_1g6_ps | 1373.45 | 1378.53 | 2369.85 | 2372.84 |
| bias_time_ns | 17.68 | 17.12 | 23.64 | 23.77 |
| wake_time_ns | 13.86 | 13.78 | 20.63 | 20.66 |
| relock_updates | 77.9 | 77.9 | 55.9 | 54.6 |
| cold_lock_us | 3.0438 | 3.0238 | 2.4738 | 2.4738 |
| bandwidth_ratio | 0.0874 | 0.0857 | 0.0856 | 0.0826 |
| CPU s, decks and loop | 496 + 158 | 302 + 82 | 498 + 148 | 242 + 73 |
| Run | model_tt_before | model_tt_final | model_ss_before | model_ss_final |

The tt run with 5 ps steps ran its decks in a quieter hour than the others, and its loop part ran afterwards
on the same decks' output. The same 2.0 GHz path deck with 10 ps steps took 91 CPU s in that hour and 137 s
with eight cores busy, so the tt pair understates the saving. Both ss runs had eight cores busy.

### 4.2 Planted fault

The relock row carries a planted circuit fault, tests/faults/slow_ready_filter.patch, which draws the
capacitor of bias_gen's ready filter a hundred times its area. bias_ready then comes about a microsecond
late after the supply ramp and after every wake, and the relock row, which counts the wake, fails. The table
gives the model bench on a patched copy at ss against the same bench unpatched.

| Figure | ss | ss, fault planted |
|---|---|---|
| bias_time_ns | 23.77 | 1166.55 |
| wake_time_ns | 20.66 | 1111.27 |
| relock_updates | 54.6 | 190.6 |
| cold_lock_us | 2.474 | 3.574 |
| bandwidth_ratio | 0.0826 | 0.0854 |
| Run | model_ss_final | model_ss_fault |
