# Cuydel logic

## 1. Design

The logic (rtl/, top `cuydel_logic`) runs on the update clock clk_upd, the input clock over 16, through a latch
clock gate. The gate opens two clean updates after bias_ready rises (two flops on the ungated clock, cleared at
once when bias_ready falls) and closes on the standby acknowledge. A decision register takes dec on every
gated update. The sequencer owns the position P = 32k + f, and the code stage turns it into the mux selects and
the interpolator weights. A decision moves P one update later and the codes one update after that, so the
decision of the third update is the first to see it (latency 3). Registers sit on a host clock of their own.

### 1.1 Sequence

After reset the sequencer counts BIASWAIT gated updates (default 125, 1 us at 125 MHz), then raises div_rst for
two updates. div_rst is launched on the falling edge of the gated clock, so that DIV16's one-shot turns its
rising edge into a two-cycle clear while clk_upd keeps running. The search then starts at P = 32 GUARD, unless
a loaded position is waiting, in which case tracking starts from it at TH_RELOCK.

The search visits interval boundaries P = 32k upward. At each boundary it waits two updates for the codes to
reach the detector, then takes TH_TRACK votes, and the boundary reads late when more than half of them are late.
A step to the next boundary moves 15, 2 and 15 units on three updates, so that no update moves more than 15.
The search ends at the first boundary where the reading turns from early to late (the rising change). The
neighbouring falling change is the last one met below it or, if none was met, the first one above it, after
which the search returns to the rising change in the same split moves. OOR is raised when no such pair lies in
the line, or when twice their distance d, plus d/16 for a reference duty within 50 +- 3% and one interval,
exceeds the 480 positions. From the rising change the sequencer backs off to 32k - 16 one unit an update and
starts tracking at TH_TRACK.

### 1.2 Tracking and lock

The vote filter adds +1 for an early vote and -1 for a late one and steps P when the count reaches the threshold
in force, then clears. The count also clears when the threshold in force changes, and the vote of that update
is dropped. LOCK rises at the first reversal of step direction. TH_RELOCK is in force from standby exit, a
load or a loss of lock until that reversal, and TH_TRACK otherwise. While locked, RUN_LOL steps in one direction
drop LOCK and set LOL. A step past either end of the line is held and sets OOR. OOR and LOL stay set until reset
or a write of CONTROL.CLEAR.

### 1.3 Standby

The standby pin is asynchronous. Once it is synchronised, the sequencer freezes P (state STANDBY) and the
acknowledge closes the gate; tails_on = !(standby & acknowledge) then drops the tails. On exit the pin alone
raises tails_on, because the divider gives no edge until the tails are back. When bias_ready has risen and the
gate has reopened, the sequencer waits WAKEWAIT clean updates and tracks from the held P at TH_RELOCK. Standby
during the bias wait, the search or the back-off restarts cold from the bias wait.

### 1.4 Registers

Writes are held within each field's range and set CLAMPED when a value had to be held; a value is never
wrapped. Written fields are staged on the host clock and go over to the update clock as one request. A request
is launched only while the update clock is alive, so writes made while it is stopped merge into one request,
which is taken at the first update after the clock returns. P, the state and the flags are copied on one update
edge into a snapshot that the host takes by handshake, so a read never mixes two updates. ALIVE falls when the
host has seen no update for ALIVE_CYCLES host cycles (default 8), and LOCK then reads 0.

The register map is given below; addresses are on host_address, data on 16 bits.

| Address | Field | Bits | Range | Reset | Access |
|---|---|---|---|---|---|
| 0 | CONTROL: LOAD (bit 0), CLEAR (bit 1) | 1:0 | | 0 | write |
| 1 | GUARD | 1:0 | 0..3 | 2 | read, write |
| 2 | PRESET (P to load) | 8:0 | 0..479 | 240 | read, write |
| 3 | TH_TRACK | 3:0 | 4..15 | 4 | read, write |
| 4 | TH_RELOCK | 3:0 | 2..15 | 2 | read, write |
| 5 | RUN_LOL | 3:0 | 1..15 | 8 | read, write |
| 6 | WAKEWAIT | 7:0 | 1..255 | 8 | read, write |
| 7 | BIASWAIT | 7:0 | 1..255 | 125 | read, write |
| 8 | STATUS: LOCK, OOR, LOL, ALIVE, CLAMPED, PENDING (bits 0 to 5), state (11:8) | 11:0 | | 0 | read |
| 9 | POSITION (snapshot of P) | 8:0 | | 0 | read |

A load (CONTROL.LOAD with PRESET) starts tracking from PRESET and skips the search. It sets every code on one
update, so it is not hitless and is meant for start-up or standby, where a stored calibration is restored.

### 1.5 States

The state field reads as follows.

| Value | State | Value | State |
|---|---|---|---|
| 0 | bias wait | 5 | tracking |
| 1 | divider clear | 6 | standby |
| 2 | search | 7 | wake |
| 3 | return to the rising change | 8 | hold (no change pair, OOR) |
| 4 | back-off | 9 | cold standby |

## 2. Ports

The ports of `cuydel_logic` are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_upd | in | 1 | update clock from DIV16, ungated |
| rst_n | in | 1 | asynchronous reset, both clock domains |
| dec | in | 1 | detector decision, 1 when the returned clock is late |
| bias_ready | in | 1 | tails settled, once both supplies are within range |
| standby | in | 1 | asynchronous standby request |
| host_clk, host_write, host_address, host_wdata | in | 1, 1, 4, 16 | host port |
| host_rdata | out | 16 | read data, combinational from the host side |
| lock, oor | out | 1, 1 | lock and out-of-range flags |
| sel_e, sel_o | out | 3, 3 | MUX8E and MUX8O selects |
| wo | out | 32 | interpolator units on the odd input, thermometer |
| position, state | out | 9, 4 | P and the sequencer state, for observation |
| div_rst | out | 1 | divider clear, from a falling-edge flop |
| tails_on | out | 1 | tails enable to bias_gen |

## 3. Co-simulation wrapper

`cuydel_loop` runs `cuydel_logic` in ngspice through d_cosim with Icarus. It has one input vector and two
output vectors of at most 32 bits each; the bit order is given below, most significant bit first, which is the
order of the bridge node lists in cuydel/loop_bench.py and cuydel/behavioural.py.

| Vector | Bits, most significant first |
|---|---|
| loop_in[3:0] | clk_upd, rst_n, dec, bias_ready |
| loop_out[19:0] | cycle_done, lock, oor, sel_e[2:0], sel_o[2:0], position[8:0], div_rst, tails_on |
| loop_wo[31:0] | wo[31:0] |

The wrapper holds standby low and plays the host on an internal 1 GHz clock: after reset it writes
PRESET and then CONTROL.LOAD, and its host clock stops once the request has been taken, so that the rest of the
run has no internal events. The codes rest at PRESET through reset, so that the analog path has settled there
before the load. With BIASWAIT 2 the load arrives by the end of the divider clear, and tracking starts from
PRESET at TH_RELOCK seven updates after the gate opens (two for the gate, two for the bias wait, three for
the clear). tb/test_loop_wrapper.sv checks this order in Icarus with the update clock's first edge at 32 phases
of its period: with a 500 MHz host clock four of them fail, the load leaving on an update edge and arriving
one update after the clear, when the sequencer has already jumped to the search's first boundary.

The wrapper also watches the position for the loop bench. From LOCK on it records each code change as the code
entered and the direction, and cycle_done rises two updates after the first change that repeats an earlier one:
one whole limit cycle has then passed, and the transistor deck stops there. A loss of lock clears the record.
The monitor only saves CPU. The bench finds the cycle again from the waveforms (measure.limit_cycle) and fails a
run that stopped before it closed. tb/test_loop_wrapper.sv checks that cycle_done rises in every phase's run, and
only after LOCK and three code changes.

## 4. Logic bench

The logic bench (cuydel/logic_bench.py, cases in tb/logic_cases.py) closes `cuydel_logic` around the
phase-domain plant (model/plant.py) under cocotb and Icarus, through the harness in model/harness.py. The plant
answers each update's decision for the position decoded from the codes on the RTL's outputs. The harness's
divider runs only while the tails are on and the bias is up, and stretches one low phase by two input cycles on
a divider clear. Every case also checks the codes on every update: thermometer weights, at most 15 units moved,
a select moved only while its side carries no weight before and after, and never on the same update as the
weights (bar a load or the search's first boundary). The cases are listed below.

| Case | What it shows |
|---|---|
| cold_start_early | lock from power-up when the guard boundary reads early; return from the neighbouring change; one divider clear; mean error of the 32 updates after LOCK within 10 ps |
| cold_start_late | the same when the guard boundary reads late, with the falling change below |
| carries_both_ways | a drift carries P across interval boundaries up and down with the error within 20 ps; a decision reaches the detector 3 updates later (4 when its step fills a side) |
| standby_relock | codes held in standby, an 80 ps step, relock within 128 updates at TH_RELOCK until the first reversal, then TH_TRACK |
| loss_of_lock | a 100 ps step: LOCK falls, LOL is set, lock is regained |
| threshold_change_mid_count | a count of -4 or less made under TH_TRACK 15 does not carry into TH_TRACK 4; field clamps |
| registers_clock_stopped | LOCK reads 0 with clk_upd stopped; writes merge into one request; a write in standby is in force at wake |
| torn_read | P read through the host while it dithers across 255 and 256: every value read was held |
| bias_late | bias_ready 3 us late with the divider running: no gated edge, no state or code change before it |
| load_before_clock | P written and loaded before the clock runs: no search, tracking from it at TH_RELOCK |
| standby_in_search | standby during the search restarts the bias wait and the divider clear |
| standby_in_bias_wait | standby halfway through the bias wait restarts it whole |
| short_line | lines shorter than one period (525 ps at 1.6 GHz, 470 ps at 2.0 GHz) flag OOR at six lock-point phases across a period each; the 825 ps line at 1.6 GHz and the typical line (Td 77 ps) at 2.0 GHz flag at none and lock |
| cold_lock_budget | on the 825 ps line at 1.6 GHz, TH_TRACK 4 and BIASWAIT 125, LOCK within 4 us of the first update at eight phases, and the next 32 updates within 10 ps |
| reset_outputs | no output bit unknown once reset is asserted, with the clocks stopped, released, running and on every read |

The bench prints failures (failed checks, a case that raised or left no result counting as one),
cases, short_line_flagged (1 only if every short case flags and no designed case does), reset_unknown_outputs
and cpu_seconds.

## 5. Physical flow

`cuydel_logic` is placed and routed by the stock OpenROAD-flow-scripts flow for ihp-sg13g2 from flow/config.mk
and flow/cuydel_logic.sdc, and flow/run_flow.py runs it (bench `flow`, make flow). Yosys reads the RTL through
its slang front end, because its own reader does not take a return inside a function. The flow repairs at the
kit's slow and fast Liberty corners, and its work folders stay in the run folder.

### 5.1 Constraints

The clocks are given below. The host clock is constrained at the rate at which the logic bench runs its host.

| Clock | Port | Period | Source |
|---|---|---|---|
| clk_upd | clk_upd | 8.0 ns | 2.0 GHz input over 16 (125 MHz) |
| host_clk | host_clk | 25.0 ns | host port (40 MHz) |

Every input and output has a fifth of its clock's period outside the block. div_rst is launched on the falling
edge, so it has half an update period less. Every delay carries a derate of 0.95 early and 1.05 late, in the
flow and at sign-off.

Every crossing between the two clocks is a toggle through two flops, with a bus (transfer_* or snap_*) that
holds still from before the toggle until the answer returns, or the Gray-coded update count. Setup across the
two clocks is bounded by one update period (8 ns) in both directions, so that a bus settles before its toggle
has passed the synchroniser. Hold across is not timed, because the clocks have no phase relation.

rst_n is a false path. It is released with no relation to either clock, and nothing depends on where the
release falls: the gate's latch holds 0 through it because its enable comes from flops that the same reset
clears, the gated flops see no edge until the bias flops have counted two updates, and the other ungated flops
are synchronisers. On the host side only the snapshot request can toggle on the first edge, and its handshake
takes either outcome (note 8.8 of the design failures).

### 5.2 Results

The routed block is timed by flow/timing.tcl in OpenSTA, one Liberty corner at a time, with propagated clocks and
the parasitics that OpenRCX extracted from the routing. The results are given below.

| Corner | Liberty | Setup slack | Hold slack |
|---|---|---|---|
| slow | 1.08 V, 125 C | 0.887 ns | 0.250 ns |
| fast | 1.32 V, -40 C | 1.730 ns | 0.106 ns |
| typical | 1.20 V, 25 C | 1.422 ns | 0.159 ns |

The worst setup path is div_rst to its port, with half an update period, at the slow corner. The worst hold
path is a host-side synchroniser stage at the fast corner. The block's other figures are given below.

| Figure | Value |
|---|---|
| Routing violations (detailed-route DRC and antenna) | 0 |
| Standard-cell area, without fill | 37881 um2 |
| Die | 315 x 315 um, 40% core utilisation |
| Power at typical, OpenSTA's default activity | 2.39 mW |
| CPU time of the bench, one core | 493.7 s |

All figures are from signoff sim run build/runs/flow_alive8 on the routed and extracted layout of the block,
with ALIVE_CYCLES 8 at the top. Three earlier runs with ALIVE_CYCLES 16 (flow_1 to flow_3) gave the same
figures among themselves: setup 0.889 ns, hold 0.108 ns, 38086 um2 and 2.36 mW. The routed block of run
flow_alive8 is shown below, drawn by flow/picture.py (make flow-png).

![Routed cuydel_logic, run flow_alive8](logic_layout.png)
