# Cuydel

Cuydel is a digital deskew DLL for the clock spine of a SiGe BiCMOS transceiver on IHP SG13G2. It delays the
1.6 to 2.0 GHz differential clock from the PLL so that the clock returning through a CML spine is aligned with
it at the pins. A bang-bang detector compares the two clocks, and a vote filter in the logic moves a 480-position
delay line (sixteen CML cells, two 8:1 mux trees and a 5-bit interpolator) once every sixteen input cycles. The
interpolator weights reverse on alternate intervals, so a carry moves one unit current and only an idle mux
changes its tap: the coarse-fine handover is hitless.

```
 ckin ─┬─► IBUF ─► coarse line: 16 CML cells, rsil loads ─ taps t0..t15
       │     │        even taps ─► MUX8E ─┐
       │     │        odd taps  ─► MUX8O ─┴─► PI (32 units) ─► DRV ─► ckout ══ spine (1 ns) ══╗
       │     └─► DIV16 (CML) ─► C2C ─► clk_upd ─► logic ── sel_e, sel_o, wo[31:0]            ║
       └───────────► DET: B_ref ─┐                  ▲                                          ║
          ckret ═══► DET: B_ret ─┴─► sampler ─► C2C ┘ dec                                      ║
          (dummy IBUF load)  ◄══════════════════════════════════════════════════════════════════╝
 bias_gen: bandgap over rsil, tails on vcc 1.8 V, bias_ready; CMOS logic and switches on vdd 1.2 V
```

Every analog block is a hand-written SPICE subcircuit on npn13G2, sg13_lv, rsil and cap_cmim (cells/, parents
in cells/top/). The logic is SystemVerilog (rtl/) and runs inside the transistor loop through ngspice's d_cosim
with Icarus. Scripts and measurements are Python (cuydel/).

## 1. Results

The table gives each figure against its limit, with its corner and the run that made it. All figures come from
schematics (no block is drawn yet); the bias of the block benches is a resistor stand-in (see 3.2), and the
closed loop runs the IP's own bias_gen.

| Row | Limit | Figure | Corner | From | Run |
|---|---|---|---|---|---|
| Static phase error, mean | within +-10 ps | -2.6 ps tt, -2.2 ps ss_cold; -13.5 ps ss, no figure at ff (open) | every corner | schematic, transistor run | loop bench |
| Active power without the spine | at most 100 mW | 69.6 mW (68.6 mW at ss_cold) | tt | schematic, transistor run | loop bench |
| Lock start error | at least 25 ps | 29.8 ps tt, 31.5 ss, 28.7 ss_cold, 30.1 ff; ff's bench aborts later in its transistor run (open) | every corner | settling run fitted at the corner | loop bench |
| Held updates at the end of the run | at least 16 | 67 tt, 75 ss, 67 ss_cold, 51 ff; no figure at ff (open) | every corner | settling run fitted at the corner | loop bench |
| Input cycles per update, sign of the first correction | 16; against the error | 16, and right at tt and ss_cold; wrong at ss, no figure at ff (open) | every corner | schematic, transistor run | loop bench |
| Detector offset from mismatch, sigma | at most 1.67 ps | 1.07 ps tt, 1.10 ps ss_cold, 0.63 ps ff; 2.25 ps ss, where one sample lost its flip (open) | 20 samples a corner | schematic | detector bench |
| Output duty cycle | 46 to 54% | 49.2 to 49.6% tt; 43.8 to 54.9% ss and ff (open) | 8 samples a corner | schematic | driver bench |
| Delay range | at least 800 ps | not measured: the sweep runs over CI's 30 minutes (open); 2415 ps at ss | ff | schematic | line bench, run outside CI at ss |
| Largest fine step | at most 6 ps | 26.7 ps, mean 5.04 ps (open) | ss | schematic | line bench, run outside CI |
| Largest fine step, 1.6 GHz | at most 6 ps | 12.4 ps, mean 5.02 ps (open) | ss | schematic | line16 bench, run outside CI |
| Shortest output pulse through search, back-off and carries | at least 45% | 48.0% tt, 46.7% ss, 48.1% ss_cold, 49.6% ff | every corner | schematic | handover bench |
| Update-clock periods lost or gained through a divider clear | 0 | 0 | every corner | schematic | div16 bench |
| Duty at tap 15 with mismatch | 46 to 54% | 46.7 to 50.0% | ss, ff, 4 samples | schematic | taps bench |
| Logic bench: failed checks, cases, short line flagged, unknown outputs after reset | 0; at least 8; 1; 0 | 0; 15; 1; 0 | RTL, no corner | RTL around the model (cocotb, Icarus) | logic bench |

The figures come from `signoff sim` runs of each bench at its corners with the code committed here (the
loop at ss, ss_cold and ff, the line and handover benches at each corner), made before the CI run. The
relock, cold-lock, bandwidth and model-agreement rows wait for the model bench, and the logic's slack and routing
rows for its flow. The logic bench figures come from `signoff sim signoff/cuydel.toml logic --corner tt`.

Rows not met, and parts of the specification not built yet, are listed in signoff/pending with their reasons.

The tuning curve (doc/tuning_curve.png) is the line bench's sweep at ss, 2.0 GHz; no sweep at tt has been run
yet. The lock transient (doc/lock_transient.png) is the loop bench at tt: the settling run from 30 ps late,
then the transistor run started in lock. Both come from the runs named in the table, drawn by cuydel/plots.py.

## 2. Set-up and use

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim, Icarus Verilog, and the IHP SG13G2
kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that what failed is on the pending list.

The closed loop at typical, as CI runs it (a transistor probe, the settling run and the transistor run from
three fine steps late, printing lock, phase error, power and the model's agreement; about 65 minutes of CPU):

    make loop

The tests (what CI runs: the RTL self-check, the unit tests, and `signoff run` on every configuration):

    bash .ci/run

Other targets: `make loop-full` runs the whole loop on transistors from its start error (over an hour of CPU),
`make behavioural` closes the loop on behavioural blocks around the same RTL, `make logic` runs the logic
bench (the RTL around the phase-domain plant under cocotb), `make test` runs the RTL and Python tests alone, `make crossings` runs each block's shortest bench at the crossing corners (doc/crossings.md), and `make plots LINE=... LOOP=...` redraws the figures in doc/ from run folders.

## 3. Design notes

### 3.1 Conventions

Position P = 32k + f, k = 0..14 the interval between taps k and k+1, f = 0..31. The odd input carries f units for
even k and 32 - f for odd k. MUX8E takes tap 2*ceil(k/2), MUX8O tap 2*floor(k/2) + 1. The logic changes a
select only while its side carries no weight: weights first on a step that empties a side, the select first on
one that fills it. dec = 1 means the returned clock is late and P goes down. Static phase error is t_ckret -
t_ckin at the pins, wrapped into (-T/2, T/2] about the nearest reference edge.

### 3.2 Simulation

Every npn13G2 has selft=0: with self-heating the loop's operating point fails. Decks that hold bias_gen or
DIV16 ramp the supplies from zero in 2 ns, because the bandgap and the dividers' latches have no operating point
that ngspice finds at full supply. bias_gen raises bias_ready 13 to 24 ns after the ramp (bias bench), after its
tail bias has settled within 0.5%. The logic leaves reset with the supplies, and its clock gate opens only once
bias_ready is up. The block benches take their tail bias from a stand-in of kit devices, (vcc - Vgs) over an
rsil resistor into a unit NMOS diode, which tracks rsil as bias_gen does. The spine stand-in has a copy of the
bandgap core of its own (spine_bias) on its own supply. The loop decks use KLU for the transient: on the probe
at tt it gave the same edges to 0.001 ps with 21% less CPU.

### 3.3 The closed loop in CI

The whole loop on transistors takes over 30 minutes a corner, so CI runs the specification's two-run form at
every corner. A probe on transistors holds the codes at P = 224 and measures the phase error there and one coarse
delay between the mux outputs, which gives the fine step. The settling run is the phase-domain model with the
RTL as its controller (model/, the line fitted to the probe), starting 30 ps late of lock; it gives the start
error and the held updates. The transistor run starts three fine steps late of the probe's lock point and runs
twenty updates with every analog block as transistors. It fails unless every update window after the divider
clear holds as many returned as reference edges and the position reverses with at least four updates after the
first reversal. It gives the static phase error (the mean after the first reversal), the active power, the input
cycles per update and whether the first correction opposes the error. The model then runs from the transistor
run's first error, and model_error_pct is the larger relative difference between the two of the updates from
the first move to the first reversal and of the slew over them. In the transistor run the logic passes its
clock gate, a bias wait of three updates and the divider clear before it tracks from the preset, which its
co-simulation wrapper loads through the register port (doc/logic.md, section 3).

The model bench runs the same model with parameters from its own short decks at the corner (doc/model.md) for
the relock, cold-lock and bandwidth rows.

### 3.4 CPU budget

The loop bench dominates CI. Its transistor decks run at 12 to 14 CPU seconds a simulated ns on this machine with
other runs beside them: the probe (44 ns) takes about 9 CPU minutes and the transistor run (255 ns) about 55.
The budget below is CPU minutes over all the corners and samples that sign-off runs. Its sum is over the
300 CPU minutes aimed at, because of the loop bench; CI prints each bench's actual figure (cuydel/cpu_table.py).

| Bench | Runs | CPU minutes |
|---|---|---|
| loop | 4 corners | 260 |
| model | 4 corners | 40 |
| line, line16 | ss and ff | 60 |
| detector | 4 corners, 20 samples | 60 |
| driver | 4 corners, 8 samples | 30 |
| handover | 4 corners | 50 |
| taps | ss and ff, 4 samples | 15 |
| div16, bias, spine | 4 corners | 15 |
| logic, planted faults | once | 45 |
| total | | 575 |

### 3.5 Documents

doc/failures.md keeps each design failure with its cause and fix, doc/review.md maps the plan's review
findings to their benches and tests, and doc/design_review.rst holds the review cases. doc/logic.md describes
the logic: its sequence, register map, ports, the co-simulation wrapper and the logic bench's cases.
