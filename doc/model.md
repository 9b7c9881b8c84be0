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
(model/parameters.py), one ngspice process at a time. The table lists them.

| Parameter | Deck | Measured |
|---|---|---|
| tap delays t0 to t15 | path, each frequency | ckin at the pins to each tap, edges followed cell by cell |
| interpolator curve h(f) | path, 2.0 GHz | interval 7 every eighth unit, normalised between its end taps |
| handover steps | path, each frequency | P = 222 to 226 and 254 to 258, both select sides |
| D(P) | stitched | A_k + (A_(k+1) - A_k) h(f), with A_k the tap delay and its side's mux delay |
| D_fix | path and fixed | driver behind the interpolator, spine stand-in (first section and nine times the second), returned-clock buffer |
| D_ref | fixed | reference buffer of the detector |
| t_os | detector | flip of dec as the returned clock walks up and back, mean of both, at the sampler's inputs |
| b | detector | distance between the two flips |
| sigma | none | 0.5 ps, an estimate: line jitter budget 0.4 ps, reference and detector noise 0.3 ps |
| bias time, wake time | bias | bias_gen from the loop deck's 2 ns supply ramp; tails_on rising to bias_ready |

Each position of the path deck is held three periods after an 8 ns warm-up and read from the mean of its
last two edges, because at ss and 2.0 GHz the output alternates from one edge to the next after a handover.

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
| bandwidth_ratio | -3 dB of the delay the loop puts in against a sinusoidal drift, as a fraction of the update rate; the highest ratio still tracked at -3 dB, over TH_TRACK 4 to 15 at the middle place and amplitudes of 0.5, 1, 2 and 4 fine steps, TH_TRACK 4 also at the low and high places and half a step off a code |
| relock_mean_error_ps, relock_dither_pp_ps | the 32 updates after the relock's LOCK |
| bandwidth_ratio_th2, held_dither_pp_th2_ps | the tracking threshold forced to 2 inside the logic, whose register refuses it |

## 3. Use from the loop bench

`model.loop.step_trace(parameters, preset, updates, folder, drift=0.0, seed=1)` runs the RTL around the
plant from a loaded preset and returns the per-update error, position and lock. `model.loop.matching_drift`
gives the drift that starts the model at the transistor run's first error, and
`model.parameters.measure_corner` with `model.parameters.parameters` gives the parameter set at the corner.

## 4. Figures at the corners

The table gives the model bench's figures at each corner from `signoff sim` runs of the schematics, with
sigma the 0.5 ps estimate. The limits are the specification's: relock at most 128 updates, cold lock at most
4 us, bandwidth at most 0.1 of the update rate.

| Corner | relock_updates | cold_lock_us | bandwidth_ratio | bandwidth_ratio_th2 | relock_mean_error_ps | CPU s |
|---|---|---|---|---|---|---|
| tt | 78.9 | 3.024 | 0.0857 | 0.134 | 1.30 | 567 |
| ss | 56.6 | 2.474 | 0.0845 | 0.149 | 6.02 | 480 |
| ss_cold | 82.9 | 2.924 | 0.0868 | 0.134 | 1.25 | 680 |
| ff | 117.9 | 3.304 | 0.0879 | 0.136 | 1.65 | 678 |

The bandwidth at half a fine step depends on the detector noise drawn: at ss an earlier run of the same
decks, whose cases drew other seeds, read 0.0916. Relock is slowest at ff, where the fine step is smallest (1.65 ps at 1.6 GHz), so an 80 ps step takes the most
steps at threshold 2. Forced to threshold 2, the loop tracks past a tenth of the update rate at every corner,
which is why the register holds TH_TRACK at 4 or more.
