# ------------------------------------------------------------------------------------------------------------
# loop_bench.py   Closed loop on transistors with the RTL in d_cosim
# ------------------------------------------------------------------------------------------------------------
"""Runs the Cuydel loop at one corner and prints its figures as `name = value`.

signoff runs this as a command bench: $SIGNOFF_HEADER holds the corner's models, $SIGNOFF_NETLIST the leaf cells
and $SIGNOFF_DIR is the run folder. A probe on transistors, with the logic held at a fixed position, finds the
phase error there and the fine step (one coarse delay between the mux outputs, over 32).

The whole loop on transistors takes over 30 minutes a corner, so two runs serve in its place, as the
specification allows. The settling run closes the same RTL around a behavioural line, detector and divider
fitted to the probe at this corner; it starts START_ERROR late and gives the start error and the held updates.
The transistor run starts in lock, one fine step late, and runs TRANSISTOR_UPDATES updates with every analog
block as transistors; it gives the static phase error, the active power, the input cycles per update and
whether the first correction opposes the error at the first update. With --full the whole loop runs on transistors from START_ERROR instead.
"""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

import numpy

from cuydel import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENTS = ["coarse_line", "mux8", "div16", "spine", "cuydel"]
RTL = ["position_map.sv", "code_stage.sv", "vote_filter.sv", "clock_gate.sv", "clock_control.sv", "sequencer.sv",
       "registers.sv", "cuydel_logic.sv", "cuydel_loop.sv"]
# d_cosim ports in declaration order, most significant bit first
STATUS = ["lock", "oor", *(f"sel_e{i}" for i in (2, 1, 0)), *(f"sel_o{i}" for i in (2, 1, 0)), *(f"p{i}" for i in range(8, -1, -1)), "div_rst", "tails_on"]
WEIGHTS = [f"wo{i}" for i in range(31, -1, -1)]
OUTPUTS = STATUS + WEIGHTS
CONTROLS = [name for name in OUTPUTS if name.startswith(("sel", "wo", "div_rst", "tails_on"))]

FREQUENCY = 2.0e9
START_ERROR = 30e-12   # target; the row needs 25 ps at least
RAMP = "2n"            # supply ramp
SETTLE = 64e-9         # bias and divider settle with the logic in reset; bias_ready must be high by then
PROBE_NS = 70.0        # settle, then a few periods at the preset to find the lock point
HELD_BAND = 25e-12     # an update further out than the start-error row is not held
TRANSISTOR_UPDATES = 12
BIASWAIT = 3           # the wrapper's bias wait, enough for its preset load to arrive first
START_UPDATES = 2 + BIASWAIT + 3   # gate, bias wait and divider clear before tracking from the preset
SETTLING_UPDATES = 96


def deck(folder, header, netlist, corner_vdd, corner_vcc, stop_ns):
    """The closed-loop deck: IP top, spine stand-in, clock source and the logic in d_cosim."""
    period = 1 / FREQUENCY
    wo = " ".join(f"wo{i}" for i in range(32))
    status = " ".join(f"d_{name}" for name in STATUS)
    weights = " ".join(f"d_{name}" for name in WEIGHTS)
    analog = " ".join(OUTPUTS)
    includes = "\n".join(f".include {ROOT}/cells/top/{name}.sp" for name in PARENTS)
    drivers = "\n".join(f"Rlogic_{name} {name} {name}_pin 1k" for name in CONTROLS)
    pins = " ".join(f"{name}_pin" for name in ["sel_e0", "sel_e1", "sel_e2", "sel_o0", "sel_o1", "sel_o2", *(f"wo{i}" for i in range(32))])
    return f"""* Cuydel closed loop
.include {header}
.include {netlist}
{includes}
.param vdd={corner_vdd} vcc={corner_vcc}

* supplies ramp up from zero, because the dividers' latches and the bandgap have no reliable DC operating
* point at full supply; the spine stand-in and the clock source have their own, outside the power figure
Vvcc       vcc     0  pwl(0 0 {RAMP} {{vcc}})
Vvdd       vdd     0  pwl(0 0 {RAMP} {{vdd}})
Vspine     vcc_sp  0  pwl(0 0 {RAMP} {{vcc}})
Vclock     vclk    0  pwl(0 0 {RAMP} {{vcc}})

* reference clock from the PLL: CML levels below its own supply, behind 50 ohm, 30 ps edges
Vckp       vclk    srcp  pulse(0 0.3 0 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
Vckn       vclk    srcn  pulse(0.3 0 0 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
Rsrcp      srcp    ckinp  50
Rsrcn      srcn    ckinn  50

* IP and spine stand-in
Xdut       vcc vdd 0 ckinp ckinn ckretp ckretn ckoutp ckoutn tails_on_pin bias_ready div_rst_pin clk_upd dec
+          {pins} cuydel
Xspine     vcc_sp 0 vbn_sp ckoutp ckoutn ckretp ckretn spine
* the stand-in's own tail bias: (vcc - Vgs) over rsil, 100 uA at tt
XRspine    vcc_sp  vbn_sp  0  rsil  w=0.5u l=700u
XMspine    vbn_sp  vbn_sp  0  0  sg13_lv_nmos  w=1u  l=0.5u  ng=1

* logic: reset, then tracking from the preset
Vrst       rst_n   0  pwl(0 0 {SETTLE:.6g} 0 {SETTLE + 100e-12:.6g} {{vdd}})
Ain        [clk_upd rst_n dec bias_ready] [d_clk d_rst d_dec d_ready] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p)
Alogic     [d_clk d_rst d_dec d_ready] [{status} {weights}] logic
.model logic d_cosim(simulation="ivlng" sim_args=["./loop.vvp"] delay=100p)
Aout       [{status} {weights}] [{analog}] to_pins
.model to_pins dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p input_load=1e-15)
* standard-cell output resistance
{drivers}

.options method=trap reltol=1e-3
.tran 2p {stop_ns}n 0 5p
.control
save v(ckinp) v(ckinn) v(ckretp) v(ckretn) v(clk_upd) v(lock) i(vvcc) i(vvdd) v(xdut.evenp) v(xdut.evenn) v(xdut.oddp) v(xdut.oddn) v(bias_ready) {' '.join(f'v(p{i})' for i in range(9))} v(div_rst)
run
wrdata {folder}/wave.txt v(ckinp)-v(ckinn) v(ckretp)-v(ckretn) v(clk_upd) v(lock) i(vvcc) i(vvdd) v(xdut.evenp)-v(xdut.evenn) v(xdut.oddp)-v(xdut.oddn) v(bias_ready) {' '.join(f'v(p{i})' for i in range(9))} v(div_rst)
.endc
.end
"""


COLUMNS = ["ref", "ret", "clk_upd", "lock", "icc", "idd", "even", "odd", "ready", *(f"p{i}" for i in range(9)), "div_rst"]


def compile_logic(folder, preset):
    """Icarus build of the loop's logic with this run's preset position."""
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-s", "cuydel_loop", "-o", str(folder / "loop.vvp"), f"-Pcuydel_loop.PRESET={preset}",
                    f"-Pcuydel_loop.BIASWAIT={BIASWAIT}", *sources],
                   check=True, stdout=subprocess.DEVNULL)


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    failed = done.returncode != 0 or not (folder / "wave.txt").exists()
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if failed or "Timestep too small" in log_text or "simulation(s) aborted" in log_text:
        sys.exit(f"ngspice failed on {path} at corner {os.environ.get('SIGNOFF_CORNER', '?')}: see {name}.log")
    time, columns = measure.read_table(folder / "wave.txt", COLUMNS)
    # source currents flow into the positive node; the supplies deliver the negative of them
    columns["icc"], columns["idd"] = -columns["icc"], -columns["idd"]
    return time, columns


def edges(time, columns):
    period = 1 / FREQUENCY
    reference = measure.crossings(time, columns["ref"])
    returned = measure.crossings(time, columns["ret"])
    return reference, returned, measure.phase_errors(reference, returned, period)


def probe(folder, header, netlist, vdd, vcc, preset):
    """Phase error at the preset and one coarse step, from the last periods of a run with the logic in reset.

    At P = 32k + f the mux outputs carry adjacent taps k and k+1, so the time between their edges is one coarse
    cell delay, and 32 fine steps span it.
    """
    compile_logic(folder, preset)
    (folder / "wave.txt").unlink(missing_ok=True)
    time, columns = simulate(folder, "probe", deck(folder, header, netlist, vdd, vcc, PROBE_NS))
    if columns["ready"][-1] < float(vdd) / 2:
        sys.exit(f"bias_ready is still low after {PROBE_NS} ns")
    window = time > PROBE_NS * 1e-9 - 4e-9
    _, returned, errors = edges(time[window], {name: value[window] for name, value in columns.items()})
    even = measure.crossings(time[window], columns["even"][window])
    odd = measure.crossings(time[window], columns["odd"][window])
    if returned.size < 3 or even.size < 3 or odd.size < 3:
        sys.exit(f"probe at P = {preset}: too few edges in its last 4 ns")
    coarse = abs(circular_mean(measure.phase_errors(even, odd, 1 / FREQUENCY)[-3:]))
    return circular_mean(errors[-3:]), coarse / 32


def circular_mean(errors):
    """Mean of wrapped errors taken about the last one, so values either side of T/2 do not cancel."""
    last = float(errors[-1])
    return float(measure.wrap(last + numpy.mean(measure.wrap(numpy.asarray(errors) - last, 1 / FREQUENCY)), 1 / FREQUENCY))


def positions(time, columns, at, vdd):
    """The logic's position P at the given times, from its observation bits."""
    bits = [numpy.interp(at, time, columns[f"p{i}"]) > vdd / 2 for i in range(9)]
    return sum(bit.astype(int) << i for i, bit in enumerate(bits))


def settle(time, columns, vdd):
    """Per-update errors, update times and lock flags after the logic leaves reset."""
    _, returned, errors = edges(time, columns)
    updates = measure.crossings(time, columns["clk_upd"], vdd / 2)
    updates = updates[updates > SETTLE]
    per_update, at = measure.per_update(updates, returned, errors)
    locked = numpy.interp(at, time, columns["lock"]) > vdd / 2
    return per_update, at, locked


def cycles_per_update(time, columns, vdd):
    """Reference rising edges between consecutive update-clock rising edges after the divider clear, whose
    one re-phased period is the div16 bench's to judge."""
    reference = measure.crossings(time, columns["ref"])
    updates = measure.crossings(time, columns["clk_upd"], vdd / 2)
    cleared = measure.crossings(time, columns["div_rst"], vdd / 2, rising=False)
    updates = updates[updates > max(SETTLE, cleared[-1] if cleared.size else 0.0)]
    if updates.size < 3:
        raise measure.MeasureError(f"only {updates.size} update edges after reset")
    return numpy.diff(numpy.searchsorted(reference, updates))


def settling_run(folder, error, slope, probe_position, preset, updates):
    """The RTL around a behavioural line, detector and divider fitted to the probe."""
    from cuydel import behavioural

    period = 1 / FREQUENCY
    compile_logic(folder, preset)
    (folder / "wave.txt").unlink(missing_ok=True)
    fixed = (error - slope * probe_position) % period
    stop_ns = SETTLE * 1e9 + (START_UPDATES + updates) * 16 * period * 1e9 + 1
    text = behavioural.deck(folder, stop_ns, fixed=fixed, fine=slope)
    path = folder / "settling.sp"
    path.write_text(text)
    with open(folder / "settling.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / "wave.txt").exists():
        sys.exit(f"ngspice failed on {path} at corner {os.environ.get('SIGNOFF_CORNER', '?')}: see settling.log")
    time, columns = measure.read_table(folder / "wave.txt", COLUMNS)
    return settle(time, columns, 0.6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="the whole loop on transistors from the start error")
    parser.add_argument("--updates", type=int, default=40, help="updates after reset with --full")
    parser.add_argument("--probe-position", type=int, default=224)
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vcc = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VCC"]
    period = 1 / FREQUENCY

    # lock point from one open-loop probe
    probe_error, slope = probe(folder, header, netlist, vdd, vcc, arguments.probe_position)
    if not slope > 0:
        sys.exit("the probe found no coarse step between the mux outputs")
    lock_position = arguments.probe_position - probe_error / slope
    late = int(round(lock_position + START_ERROR / slope))
    if not 0 <= late <= 479:
        sys.exit(f"no preset in range {START_ERROR * 1e12:g} ps late of a lock point at P = {lock_position:.1f}")
    print(f"probe_error_ps = {probe_error * 1e12:.3f}")
    print(f"fine_slope_ps = {slope * 1e12:.4f}")
    print(f"lock_position = {lock_position:.2f}")

    if arguments.full:
        transistor_updates, preset = arguments.updates, late
    else:
        # settling run: behavioural blocks fitted to the probe, the same RTL
        errors, at, locked = settling_run(folder, probe_error, slope, arguments.probe_position, late, SETTLING_UPDATES)
        numpy.savetxt(folder / "settling_updates.txt", numpy.column_stack([at, errors, locked]), header="time error lock")
        print("# settling run: behavioural line, detector and divider fitted to the probe, the RTL in d_cosim")
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.3f}")
        print(f"held_updates = {measure.held_updates(locked, errors, HELD_BAND)}")
        transistor_updates, preset = TRANSISTOR_UPDATES, int(numpy.floor(lock_position)) + 1

    # transistor run
    compile_logic(folder, preset)
    (folder / "wave.txt").unlink(missing_ok=True)
    stop_ns = SETTLE * 1e9 + (START_UPDATES + transistor_updates) * 16 * period * 1e9 + 1
    time, columns = simulate(folder, "loop", deck(folder, header, netlist, vdd, vcc, stop_ns))
    errors, at, locked = settle(time, columns, float(vdd))
    if errors.size < transistor_updates - 2:
        sys.exit(f"only {errors.size} updates reached the logic")
    held = measure.held_updates(locked, errors, HELD_BAND)
    window = slice(-held, None) if arguments.full and held else slice(-10, None)
    power = measure.mean_power(time, [columns["icc"], columns["idd"]], [float(vcc), float(vdd)], at[window][0], at[-1])
    cycles = cycles_per_update(time, columns, float(vdd))
    moves = numpy.diff(positions(time, columns, at, float(vdd)))
    first = moves[numpy.nonzero(moves)[0][0]] if numpy.any(moves) else 0
    numpy.savetxt(folder / "updates.txt", numpy.column_stack([at, errors, locked]), header="time error lock")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime

    print("# transistor run: every analog block as transistors, the RTL in d_cosim")
    print(f"preset_position = {preset}")
    if arguments.full:
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.3f}")
        print(f"held_updates = {held}")
    else:
        print(f"transistor_start_error_ps = {errors[0] * 1e12:.3f}")
        print(f"update_cycles_min = {int(cycles.min())}")
        print(f"update_cycles_max = {int(cycles.max())}")
        print(f"correction_right = {int(first != 0 and numpy.sign(first) == -numpy.sign(errors[0]))}")
    print(f"static_phase_error_ps = {numpy.mean(errors[window]) * 1e12:.3f}")
    print(f"active_power_mw = {power * 1e3:.3f}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
