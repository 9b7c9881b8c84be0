# ------------------------------------------------------------------------------------------------------------
# noise_bench.py   Line random jitter, dither-spur DJ and total jitter
# ------------------------------------------------------------------------------------------------------------
"""Jitter estimates of the forward path at one corner, run by signoff as a command bench.

ngspice devices are silent in transient, so the line's random jitter is an estimate. Each stage of the path at
P = PLACE gets its own devices' noise at its own output from .noise at the balanced bias point, the point that
every stage passes through at its crossing. That noise is referred to time through the stage's slope at its
crossing in a transient of the path, and the stages add in power, those of one side of the interpolator
weighted by the side's share of the units. The same transient carries charge kicks at two nodes, whose delay
sensitivity (the impulse sensitivity function) checks the referral at those nodes.

Deterministic jitter comes from the model's limit cycle at 2.0 GHz, with the model's parameters from its own
decks at the corner.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

from common import measure, position

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = 2.0e9
PLACE = 240
BAND = ("10k", "100g")
POINTS = 10
BER_FACTOR = 14.069

# kick transient, in periods
WARM = 16
REFERENCE = 4
SPACING = 3
KICKS = 12
STEP = 2.5e-12
KICK_EDGE = 1e-12


@dataclasses.dataclass
class Stage:
    name: str
    node: str
    devices: list
    side: str = "common"


@dataclasses.dataclass
class Kick:
    name: str
    node: str
    charge: float


# Kicks of a few mV: 20 aC across about 20 fF at a coarse cell, 0.3 fC across the 0.24 pF of the
# interpolator's input pair.
KICK_NODES = [Kick("cell4", "xline.c4", 20e-18), Kick("even", "even", 0.3e-15)]


# ---------------------------------------------------------------- stages of the path at a position

def cell_stages(index, side):
    cell = f"xline.xcell{index}"
    names = {1: ["xr1p", "xr1n", "xq1p", "xq1n", "xm1"], 2: ["xr2p", "xr2n", "xq2p", "xq2n", "xm2"],
             3: ["xr3p", "xr3n", "xq3p", "xq3n", "xm3"]}
    stages = [Stage(f"cell{index}.{k}", f"{cell}.m{k}", [f"{cell}.{name}" for name in names[k]], side) for k in (1, 2, 3)]
    out = ["xccp", "xccn", "xrbp", "xrbn", "xrcm", "xmcm", "xr4p", "xr4n", "xq4p", "xq4n", "xm4"]
    stages.append(Stage(f"cell{index}.out", f"xline.c{index}", [f"{cell}.{name}" for name in out], side))
    return stages


def mux_stages(mux, select, tap, side, output):
    """The three mux2 levels that pass input `select` of an eight-input tree."""
    first, second = select // 2, select // 4
    return [Stage(f"{side}.mux1", f"{mux}.a{first}", [f"{mux}.x1{first}"], side),
            Stage(f"{side}.mux2", f"{mux}.b{second}", [f"{mux}.x2{second}"], side),
            Stage(f"{side}.mux3", output, [f"{mux}.x30"], side)]


def stages(place):
    even, odd, _ = position.decode(place)
    even_tap, odd_tap = 2 * even, 2 * odd + 1
    shared = min(even_tap, odd_tap)
    found = [Stage("ibuf", "in", ["xibuf"])]
    for index in range(shared + 1):
        found += cell_stages(index, "common")
    for side, tap in (("even", even_tap), ("odd", odd_tap)):
        for index in range(shared + 1, tap + 1):
            found += cell_stages(index, side)
        found.append(Stage(f"{side}.tap{tap}", f"t{tap}", [f"xline.xtap{tap}"], side))
        found += mux_stages(f"xmux{side[0]}", tap // 2, tap, side, side)
    found.append(Stage("interp", "y", ["xinterp"]))
    front = ["xrcp", "xrcn", "xrfp", "xrfn", "xcfp", "xcfn", "xccp", "xccn", "xrbp", "xrbn", "xrap", "xran",
             "xqap", "xqan", "xmta"]
    found.append(Stage("driver.mid", "xdriver.mid", [f"xdriver.{name}" for name in front]))
    found.append(Stage("driver.out", "out", [f"xdriver.{name}" for name in ("xrp", "xrn", "xqp", "xqn", "xmt")]))
    return found


def weights(place):
    _, _, odd_units = position.decode(place)
    share = odd_units / position.UNITS
    return {"common": 1.0, "odd": share, "even": 1.0 - share}


def difference(node):
    return f"v({node}p)-v({node}n)"


# ---------------------------------------------------------------- decks

def code_sources(place):
    return "\n".join(f"Vcode_{name:<6} {name} 0 {'{vdd}' if level else '0'}" for name, level in position.outputs(place).items())


def head(title, header, netlist, vdd, vcc, place):
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/cells/top/coarse_line.sp
.include {ROOT}/cells/top/mux8.sp
.param period={1 / FREQUENCY:.6e}

* codes held at P = {place}
{code_sources(place)}

.include {ROOT}/benches/forward_path.inc
.param vdd={vdd} vcc={vcc}
"""


def balanced(crossing):
    return f"alter vckp dc = {crossing}\nalter vckn dc = {crossing}\nalter @vckp[acmag] = 1"


def names_deck(header, netlist, vdd, vcc, place):
    """One short .noise that lists every noise source of the path by name."""
    return f"""{head("Cuydel noise deck: names of the noise sources", header, netlist, vdd, vcc, place)}
.control
{balanced(float(vcc) - 0.15)}
noise v(outp,outn) vckp dec 1 1g 10g 1
print all > names.txt
rusage time
.endc
.end
"""


def noise_deck(header, netlist, vdd, vcc, place, path, devices):
    """.noise at each stage's output with the clock held at its crossing, then each kick node's impedance.

    The per-device totals that ngspice integrates did not add up to its own output total, so the densities
    are written out and integrated here.
    """
    probes = "\n".join(f"Iz_{kick.name:<6} {kick.node}n {kick.node}p dc 0 ac 0" for kick in KICK_NODES)
    runs = []
    for index, stage in enumerate(path):
        vectors = " ".join(f"onoise_{name}" for name in devices[index])
        runs.append(f"noise v({stage.node}p,{stage.node}n) vckp dec {POINTS} {BAND[0]} {BAND[1]} 1\n"
                    f"setplot noise1\nwrdata stage{index}.txt {vectors}\ndestroy all")
    for kick in KICK_NODES:
        others = "\n".join(f"alter @iz_{other.name}[acmag] = {1 if other is kick else 0}" for other in KICK_NODES)
        runs.append(f"alter @vckp[acmag] = 0\n{others}\nac dec {POINTS} {BAND[0]} {BAND[1]}\n"
                    f"wrdata impedance_{kick.name}.txt mag({difference(kick.node)})\ndestroy all")
    body = "\n".join(runs)
    return f"""{head("Cuydel noise deck: stage noise at the balanced bias point", header, netlist, vdd, vcc, place)}
* impedance probes of the kick nodes
{probes}

* The balanced path has the gain of every stage at once, so noise on the shared tail bias came back round
* through it and swamped the stage under test (a 1 uV/rtHz peak near 30 MHz at the odd side's last mux).
* vbn is held quiet here; its noise is common-mode to every stage.
Cquiet vbn 0 1n

.control
{balanced(float(vcc) - 0.15)}
{body}
rusage time
.endc
.end
"""


def kick_times(kick_index):
    period = 1 / FREQUENCY
    return [(WARM + REFERENCE + SPACING * (kick_index * KICKS + n)) * period + n * period / KICKS for n in range(KICKS)]


def kick_source(kick, index):
    current = kick.charge / (2 * KICK_EDGE)
    points = ["0 0"]
    for start in kick_times(index):
        points.append(f"{start:.6e} 0 {start + KICK_EDGE:.6e} {current:.4e} {start + 2 * KICK_EDGE:.6e} {current:.4e} "
                      f"{start + 3 * KICK_EDGE:.6e} 0")
    return f"Ikick_{kick.name:<6} {kick.node}n {kick.node}p pwl({' '.join(points)})"


def kick_deck(header, netlist, vdd, vcc, place, path):
    period = 1 / FREQUENCY
    stop = (WARM + 2 * REFERENCE + SPACING * KICKS * len(KICK_NODES)) * period
    after = (WARM - 2) * period
    sources = "\n".join(kick_source(kick, index) for index, kick in enumerate(KICK_NODES))
    nodes = " ".join(difference(stage.node) for stage in path)
    return f"""{head("Cuydel noise deck: charge kicks along the path", header, netlist, vdd, vcc, place)}
* charge kicks, {KICKS} a node, one every {SPACING} periods, stepping through the period
{sources}
.options klu

.control
tran 1p {stop:.6e} 0 {STEP:.3e}
wrdata kick.txt {difference("out")}
wrdata slopes.txt {nodes}
rusage time
.endc
.end
"""


# ngspice goes on to the next analysis of a control section after one whose operating point failed, and each
# of the noise deck's stages retries it through gmin and source stepping and a transient op, so a failed point
# is caught in the log as it grows and the deck is stopped there.
NO_POINT = re.compile(r"operating point (could not be simulated|failed)|Transient op failed")
WATCH_SECONDS = 2


def simulate(folder, name, text):
    """Runs deck NAME in folder; stops it at the first operating point that fails."""
    (folder / f"{name}.sp").write_text(text)
    path = folder / f"{name}.log"
    with open(path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        while True:
            try:
                process.wait(timeout=WATCH_SECONDS)
                break
            except subprocess.TimeoutExpired:
                found = NO_POINT.search(path.read_text(errors="replace"))
                if found:
                    process.kill()
                    process.wait()
                    raise measure.MeasureError(f"ngspice found no operating point in {name}.sp ('{found.group(0)}'), "
                                               f"stopped there: see {name}.log")
    log = path.read_text(errors="replace")
    found = NO_POINT.search(log)
    if process.returncode or found or "simulation(s) aborted" in log or "Timestep too small" in log:
        raise measure.MeasureError(f"ngspice failed on {name}.sp: see {name}.log")
    return log


# ---------------------------------------------------------------- reduction

TOTAL = re.compile(r"^onoise_total_([a-z]\.\S+) = [0-9.eE+-]+$")


def device_names(path):
    """Every noise source of the deck as letter.instance.model, without the parts that follow each."""
    found, last = [], None
    for line in path.read_text(errors="replace").splitlines():
        name = line.split(" = ")[0]
        if last and name.startswith(last) and name != last:
            continue
        match = TOTAL.match(line)
        if match:
            last = name
            found.append(match.group(1))
    if not found:
        raise measure.MeasureError(f"{path.name}: no noise sources listed")
    return found


def owned(names, stage):
    """The stage's own sources: instance paths under one of its device prefixes."""
    chosen = []
    for name in names:
        device = name.split(".", 1)[1].rsplit(".", 1)[0]
        if any(device == prefix or device.startswith(prefix + ".") for prefix in stage.devices):
            chosen.append(name)
    if not chosen:
        raise measure.MeasureError(f"no noise source belongs to stage {stage.name}")
    return chosen


def own_noise(path, count):
    """Frequency and the summed density (V^2/Hz) of count sources, from a wrdata table of V/sqrt(Hz)."""
    frequency, columns = measure.read_table(path, [f"d{k}" for k in range(count)])
    density = sum(columns[f"d{k}"] ** 2 for k in range(count))
    return frequency, density


def mux_levels(path, powers, margin=2.0):
    """Each mux level at the smaller of its two sides' figures when they differ by more than margin in power.

    The two sides' trees are the same cells at the same bias. At the odd side's last two levels the .noise of
    the balanced path read a peak of 0.2 to 1.8 uV/rtHz near 20 MHz from the stage's own devices, where the
    path's gain from the unselected late taps is largest; the even side and every other stage stay below
    60 nV/rtHz. It is taken for an error of the balanced point, not noise of the cell.
    """
    powers, swapped = list(powers), []
    where = {stage.name: index for index, stage in enumerate(path)}
    for level in ("mux1", "mux2", "mux3"):
        even, odd = where.get(f"even.{level}"), where.get(f"odd.{level}")
        if even is None or odd is None:
            continue
        low, high = sorted((even, odd), key=lambda index: powers[index])
        if powers[high] > margin * powers[low]:
            powers[high] = powers[low]
            swapped.append(path[high].name)
    return powers, swapped


def slopes(path, count, period):
    """Each stage's differential slope at its crossings in the two periods before the first kick, both
    directions, in V/s."""
    time, columns = measure.read_table(path, [f"s{k}" for k in range(count)])
    window = (time > (WARM + REFERENCE - 2) * period) & (time < (WARM + REFERENCE) * period)
    time = time[window]
    found = []
    for index in range(count):
        value = columns[f"s{index}"][window]
        derivative = numpy.gradient(value, time)
        steep = []
        for rising in (True, False):
            edges = measure.crossings(time, value, rising=rising)
            steep += list(numpy.abs(numpy.interp(edges, time, derivative)))
        if len(steep) < 2:
            raise measure.MeasureError(f"stage {index} does not cross in the two periods before the first kick")
        found.append(float(numpy.mean(steep)))
    return found


def deviations(time, value, period, span=6):
    """Every output crossing after the warm-up, both directions, less the running median of its own direction.

    The path still drifts by a few hundred fs over the run as its couplings settle, so each edge is taken
    against the median of the span edges either side of it, which a single kicked edge does not move. The
    floor is the spread of the residues as their median absolute value gives it, which the kicked edges do not
    move either.
    """
    found = []
    for rising in (True, False):
        edges = measure.crossings(time, value, rising=rising)
        edges = edges[edges > WARM * period]
        if edges.size < 2 * span + 1:
            raise measure.MeasureError("too few output edges after the warm-up")
        offsets = edges - numpy.round((edges - edges[0]) / period) * period
        padded = numpy.pad(offsets, span, mode="edge")
        baseline = numpy.array([numpy.median(padded[k:k + 2 * span + 1]) for k in range(offsets.size)])
        found.append((edges, offsets - baseline))
    edges = numpy.concatenate([item[0] for item in found])
    residues = numpy.concatenate([item[1] for item in found])
    order = numpy.argsort(edges)
    edges, residues = edges[order], residues[order]
    floor = float(1.4826 * numpy.median(numpy.abs(residues)))
    return edges, residues, floor


def sensitivity(edges, residues, kick_index, period):
    """Delay change of the output per kick, from the output edges in the SPACING periods that follow it."""
    return numpy.array([residues[(edges >= start) & (edges < start + SPACING * period)].sum()
                        for start in kick_times(kick_index)])


def impedance_power(path):
    """Integral of |Z|^2 over BAND, from an ac table of |v| for 1 A, in V^2 s / A^2."""
    frequency, columns = measure.read_table(path, ["z"])
    return float(numpy.trapezoid(columns["z"] ** 2, frequency))


# ---------------------------------------------------------------- limit cycle of the model

def dither_spur(folder, environment):
    """Largest spur (dBc) of the model's limit cycle at 2.0 GHz, and the cycle's codes.

    The loop starts two fine steps off the middle lock point and runs UPDATES updates; the spectrum is taken
    over the last whole limit cycles, the output delay held at each update's code in force.
    """
    from model import bench as model_bench
    from model import loop, parameters

    measured = parameters.measure_corner(folder, environment, frequencies=(FREQUENCY,), bias=False)
    at = parameters.parameters(measured, FREQUENCY)
    place = model_bench.places(at)[1]
    errors, positions, locked = loop.step_trace(at, place + 2, UPDATES, folder / "loop", loop.lock_drift(at, place), SEED)
    start, stop = measure.limit_cycle(positions, locked)
    length = stop - start
    cycles = (positions.size - start) // length
    if cycles < 2:
        raise measure.MeasureError("fewer than two whole limit cycles in the run")
    held = numpy.asarray(position.in_force(positions), int)[start:start + cycles * length]
    delay = at.delay[held] - numpy.mean(at.delay[held])
    spectrum = numpy.fft.rfft(delay) * 2 / delay.size
    update = UPDATE_CYCLES / FREQUENCY
    tones = numpy.fft.rfftfreq(delay.size, update)
    # the delay is held over each update, which weights each line by sinc(f T_update)
    amplitude = numpy.abs(spectrum[1:]) * numpy.abs(numpy.sinc(tones[1:] * update))
    strongest = int(numpy.argmax(amplitude))
    beta = 2 * math.pi * FREQUENCY * amplitude[strongest]
    codes = sorted(set(int(code) for code in held))
    return 20 * math.log10(beta / 2), tones[strongest + 1], codes, length, measured.cpu_seconds


UPDATES = 640
UPDATE_CYCLES = 16
SEED = 1


# ---------------------------------------------------------------- plot for the docs

def plot_spectra(folder, source):
    """doc/phase_noise.png: each group's stage noise referred to time, as phase noise at the clock before the
    output's sampling folds it, from a run's spectra.txt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    with open(folder / "spectra.txt") as table:
        groups = [name.rsplit("_s2", 1)[0] for name in table.readline().split()[2:]]
    data = numpy.loadtxt(folder / "spectra.txt", ndmin=2)
    figure, axis = plot.subplots(figsize=(6, 3.4), dpi=100)
    for column, group in enumerate(groups, start=1):
        phase = (2 * math.pi * FREQUENCY) ** 2 * data[:, column] / 2
        axis.semilogx(data[:, 0], 10 * numpy.log10(phase), label=group)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Line phase noise by source at 2.0 GHz before sampling\nan estimate from .noise, schematic, {source}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise.png")


# ---------------------------------------------------------------- bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--place", type=int, default=PLACE)
    parser.add_argument("--plot", type=pathlib.Path, help="draw doc/phase_noise.png from this run folder and stop")
    parser.add_argument("--source", default="", help="the run that made the data, for the title")
    arguments = parser.parse_args()
    if arguments.plot:
        plot_spectra(arguments.plot, arguments.source)
        return
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vcc = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VCC"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    environment = {"header": header, "netlist": netlist, "vdd": vdd, "vcc": vcc, "corner": corner}
    period = 1 / FREQUENCY
    path = stages(arguments.place)
    share = weights(arguments.place)

    # kicks beside the noise deck and the model, two ngspice runs at most
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        kicked = pool.submit(simulate, folder, "kick", kick_deck(header, netlist, vdd, vcc, arguments.place, path))
        simulate(folder, "names", names_deck(header, netlist, vdd, vcc, arguments.place))
        names = device_names(folder / "names.txt")
        devices = [owned(names, stage) for stage in path]
        simulate(folder, "noise", noise_deck(header, netlist, vdd, vcc, arguments.place, path, devices))
        spur = dither_spur(folder / "model", environment)
        kicked.result()

    # random jitter by stage
    slope = slopes(folder / "slopes.txt", len(path), period)
    powers, densities = [], []
    for index in range(len(path)):
        frequency, density = own_noise(folder / f"stage{index}.txt", len(devices[index]))
        powers.append(float(numpy.trapezoid(density, frequency)))
        densities.append(density)
    powers, swapped = mux_levels(path, powers)
    for name in swapped:
        index = [stage.name for stage in path].index(name)
        other = [stage.name for stage in path].index(("even" if name.startswith("odd") else "odd") + name[name.index("."):])
        densities[index] = densities[other]
    print(f"# line random jitter: an estimate from .noise at the balanced bias point ({BAND[0]}Hz to {BAND[1]}Hz at "
          f"each stage), referred through each stage's slope, at P = {arguments.place}, {FREQUENCY / 1e9:g} GHz")
    if swapped:
        print(f"# mux levels that take the other side's figure: {', '.join(swapped)}")
    print(f"# {'stage':<14} {'node':<16} {'noise uV':>9} {'slope mV/ps':>12} {'weight':>7} {'sigma fs':>9}")
    total, groups, sigma_at = 0.0, {}, {}
    for index, stage in enumerate(path):
        power = powers[index]
        sigma = math.sqrt(power) / slope[index]
        sigma_at[stage.node] = (power, slope[index], sigma)
        weighted = (share[stage.side] * sigma) ** 2
        total += weighted
        group = stage.name.split(".")[0] if stage.side == "common" else stage.side
        group = "line" if group.startswith("cell") else group
        groups[group] = groups.get(group, 0.0) + weighted
        print(f"# {stage.name:<14} {stage.node:<16} {math.sqrt(power) * 1e6:9.1f} {slope[index] * 1e-9:12.3f} "
              f"{share[stage.side]:7.3f} {sigma * 1e15:9.1f}")
    for group, value in groups.items():
        print(f"# group {group:<10} {math.sqrt(value) * 1e15:8.1f} fs")
    line_rj = math.sqrt(total)
    spectra = {}
    for index, stage in enumerate(path):
        group = stage.name.split(".")[0] if stage.side == "common" else stage.side
        group = "line" if group.startswith("cell") else group
        spectra[group] = spectra.get(group, 0.0) + (share[stage.side] / slope[index]) ** 2 * densities[index]
    with open(folder / "spectra.txt", "w") as table:
        table.write("# frequency_Hz " + " ".join(f"{group}_s2_per_Hz" for group in spectra) + "\n")
        for row, value in enumerate(frequency):
            table.write(f"{value:.6e} " + " ".join(f"{spectra[group][row]:.6e}" for group in spectra) + "\n")
    with open(folder / "stages.txt", "w") as table:
        table.write("# stage side weight noise_V2 slope_V_per_s sigma_s\n")
        for stage in path:
            power, steep, sigma = sigma_at[stage.node]
            table.write(f"{stage.name} {stage.side} {share[stage.side]:.4f} {power:.6e} {steep:.6e} {sigma:.6e}\n")

    # the kick check
    time, columns = measure.read_table(folder / "kick.txt", ["out"])
    edges, residues, floor = deviations(time, columns["out"], period)
    print(f"# kick check: {KICKS} kicks a node, output edges read to {floor * 1e15:.1f} fs rms without a kick")
    for index, kick in enumerate(KICK_NODES):
        isf = sensitivity(edges, residues, index, period) / kick.charge
        integral = float(numpy.sum(isf ** 2) * period / KICKS)
        power, steep, sigma = sigma_at[kick.node]
        current = power / impedance_power(folder / f"impedance_{kick.name}.txt")
        estimate = math.sqrt(current / 4 * integral)
        peak = numpy.max(numpy.abs(isf)) * kick.charge
        print(f"# kick {kick.name:<6} at {kick.node}: peak {peak * 1e12:.3f} ps for {kick.charge * 1e15:g} fC, "
              f"sigma from the ISF {estimate * 1e15:.1f} fs against {sigma * 1e15:.1f} fs from the slope")
        print(f"kick_ratio_{kick.name} = {estimate / sigma:.3f}")

    spur_dbc, tone, codes, length, deck_seconds = spur
    dj = (2 / math.pi) * 10 ** (spur_dbc / 20) * period
    print(f"# dither: model at {corner}, 2.0 GHz, limit cycle of {length} updates on codes {codes}, "
          f"largest spur {spur_dbc:.1f} dBc at {tone / 1e6:.3f} MHz")
    print(f"line_rj_ps = {line_rj * 1e12:.4f}")
    print(f"dither_spur_dbc = {spur_dbc:.2f}")
    print(f"dj_pp_ps = {dj * 1e12:.4f}")
    print(f"tj_ps = {(BER_FACTOR * line_rj + dj) * 1e12:.4f}")
    print(f"model_deck_cpu_seconds = {deck_seconds:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"cpu_seconds = {cpu_seconds():.1f}")
        sys.exit(f"noise bench: {error}")
