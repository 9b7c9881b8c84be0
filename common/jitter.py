# ------------------------------------------------------------------------------------------------------------
# jitter.py   Cell jitter from impulse sensitivity and .noise
# ------------------------------------------------------------------------------------------------------------
"""Random jitter of the cells of the path, an estimate, each cell in a deck with its real driver and load.

Each deck is clocked at 2.0 GHz through 50 ohm with 30 ps edges and runs three times:

- bias: a transient through the warm-up and one more period, which gives each noisy node's rising crossing
  and every node's voltage at each bias point;
- kicks: the same transient with one small charge kick a period, stepped across the rising crossing of each
  noisy node at SPACING, then a small step on the cell's own vbn, vcc and vdd;
- noise: .noise at each bias point, every node of the deck held at the transient's voltage through a large
  inductor, which sets the operating point and is open over the band.

A kick's delay change at the probe, per unit charge, is the node's impulse sensitivity h(t). The node's own
devices' noise at the node, over the node's impedance (.noise's output over its input-referred noise, the kick
probe being the input), is an equivalent differential noise current, fitted as S(f) = W + K/f. The cell's
jitter per edge is then

    sigma_white^2   = 1/2 sum_nodes integral W(t) h(t)^2 dt
    sigma_flicker^2 = sum_nodes (integral h(t) sqrt(K(t)) dt)^2 ln(f_high / f_low)

over the rising crossing, whose lobe does not change sign. Each source's flicker amplitude is taken as
positive, which bounds that term from above.
"""

import dataclasses
import math
import pathlib
import re
import subprocess

import numpy

from common import cpu, measure, position

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = 2.0e9
PERIOD = 1 / FREQUENCY
BAND = (1e4, 1e9)
PLACE = 240

# timeline, in periods
WARM = 16
STEP_HOLD = 12
STEP_READ = 4

SPACING = 3e-12
MAX_STEP = 5e-12
KICK_RAMP = 1e-12
WINDOW = 0.9
MOST_KICKS = 40
# periods from one kick to the next; 2 leaves a quiet period after each, whose edge gives the residue
GAP = 1
PIN_HENRY = 1e6
NOISE_POINTS = 1
FIT_TOP = 1e8

STEPS = {"vbn": 2e-3, "vcc": 20e-3, "vdd": 20e-3}


class JitterError(RuntimeError):
    """A deck that did not run, or whose waveforms cannot give the figure."""


@dataclasses.dataclass
class Node:
    name: str
    plus: str
    minus: str
    devices: list
    charge: float


@dataclasses.dataclass
class Deck:
    name: str
    about: str
    body: str
    nodes: list
    probe: tuple
    parents: list = dataclasses.field(default_factory=list)
    pins: list = dataclasses.field(default_factory=list)
    solver: str = ""


# ---------------------------------------------------------------- cells and their decks

SOURCE = """* clock from the PLL: CML levels behind 50 ohm, 30 ps edges
Vckp       srcp      0  pulse({vcc} {vcc-0.3} 0 30p 30p {period/2-30p} {period})
Vckn       srcn      0  pulse({vcc-0.3} {vcc} 0 30p 30p {period/2-30p} {period})
Rsrcp      srcp      ckinp  50
Rsrcn      srcn      ckinn  50
"""


def wires(*items):
    """Wire estimates, one capacitor a side: (node, value)."""
    return "\n".join(f"C{node}{side:<6} {node}{side:<6} 0  {value}" for node, value in items for side in "pn")


def under(prefix, *names):
    return [f"{prefix}.{name}" for name in names]


CELL_STAGES = {"m1": ("xr1p", "xr1n", "xq1p", "xq1n", "xm1"), "m2": ("xr2p", "xr2n", "xq2p", "xq2n", "xm2"),
               "m3": ("xr3p", "xr3n", "xq3p", "xq3n", "xm3"), "b4": ("xrbp", "xrbn", "xrcm", "xmcm"),
               "out": ("xr4p", "xr4n", "xq4p", "xq4n", "xm4")}
MUX_DEVICES = ("xrp", "xrn", "xqap", "xqan", "xqbp", "xqbn", "xmsa", "xmsb", "xmt", "xmka", "xmkb")


def ibuf_deck():
    body = f"""{SOURCE}
* IBUF into coarse cell 0 and its tap
Xdut       vcc_d 0 vbn_d ckinp ckinn bp bn                           cml_buf
Xload      vcc 0 vbn bp bn cp cn                                     cml_delay
Xtap       vcc 0 vbn cp cn tcp tcn                                   cml_tap
{wires(("b", "5f"), ("c", "5f"), ("tc", "15f"))}
"""
    nodes = [Node("ibuf", "bp", "bn", under("xdut", "xrp", "xrn", "xqp", "xqn", "xmt"), 60e-18)]
    return Deck("ibuf", "IBUF into coarse cell 0", body, nodes, ("cp", "cn"))


def cell_deck():
    body = f"""{SOURCE}
* coarse cell behind a coarse cell, into the next, each with its tap
Xdrive     vcc 0 vbn ckinp ckinn bp bn                               cml_delay
Xdut       vcc_d 0 vbn_d bp bn cp cn                                 cml_delay
Xload      vcc 0 vbn cp cn dp dn                                     cml_delay
Xtapc      vcc 0 vbn cp cn tcp tcn                                   cml_tap
Xtapd      vcc 0 vbn dp dn tdp tdn                                   cml_tap
{wires(("b", "5f"), ("c", "5f"), ("d", "5f"), ("tc", "15f"), ("td", "15f"))}
"""
    nodes = []
    for stage, devices in CELL_STAGES.items():
        plus, minus = ("cp", "cn") if stage == "out" else (f"xdut.{stage}p", f"xdut.{stage}n")
        nodes.append(Node(stage, plus, minus, under("xdut", *devices), 60e-18 if stage == "out" else 40e-18))
    return Deck("cell", "coarse cell between two coarse cells", body, nodes, ("dp", "dn"))


def tap_deck():
    body = f"""{SOURCE}
* tap buffer on a coarse cell, into a first-level mux input
Xdrive     vcc 0 vbn ckinp ckinn bp bn                               cml_delay
Xnext      vcc 0 vbn bp bn cp cn                                     cml_delay
Xdut       vcc_d 0 vbn_d bp bn tp tn                                 cml_tap
Xload      vcc vdd 0 vbn tp tn cp cn 0 yp yn                         cml_mux2
{wires(("b", "5f"), ("c", "5f"), ("t", "15f"), ("y", "10f"))}
"""
    nodes = [Node("tap", "tp", "tn", under("xdut", "xrp", "xrn", "xqp", "xqn", "xm"), 60e-18)]
    return Deck("tap", "tap buffer into a mux input", body, nodes, ("yp", "yn"))


def mux_deck(level):
    """Mux level 1 or 2 behind its real driver and into the next level.

    The idle input of each mux2 takes the coarse cell's output, a clock at another phase, as an idle tap does.
    """
    chain = ["Xdrive     vcc 0 vbn ckinp ckinn bp bn                               cml_delay",
             "Xtap       vcc 0 vbn bp bn tp tn                                     cml_tap",
             wires(("b", "5f"), ("t", "15f"))]
    previous = "t"
    for index in range(1, level):
        chain.append(f"Xmux{index}      vcc vdd 0 vbn {previous}p {previous}n bp bn 0 a{index}p a{index}n     cml_mux2")
        chain.append(wires((f"a{index}", "10f")))
        previous = f"a{index}"
    chain += [f"Xdut       vcc_d vdd_d 0 vbn_d {previous}p {previous}n bp bn 0 yp yn        cml_mux2",
              "Xload      vcc vdd 0 vbn yp yn bp bn 0 zp zn                         cml_mux2",
              wires(("y", "10f"), ("z", "10f"))]
    body = f"{SOURCE}\n* mux level {level} behind its driver and into the next level\n" + "\n".join(chain) + "\n"
    nodes = [Node(f"mux{level}", "yp", "yn", under("xdut", *MUX_DEVICES), 60e-18)]
    return Deck(f"mux{level}", f"mux level {level}", body, nodes, ("zp", "zn"))


def code_sources(place):
    codes = position.outputs(place)
    return "\n".join(f"Vw{unit:<7} w{unit:<8} 0  {'{vdd}' if codes[f'wo{unit}'] else '0'}" for unit in range(position.UNITS))


def output_deck(place=PLACE):
    """The last mux level of each side, the interpolator at P = place and the driver into the spine.

    The three share a deck because each is the others' real driver or load, and the interpolator, three
    fifths of the devices, would otherwise run three times. The even side's last level is kicked; its figure
    is taken through its share of the units at place.
    """
    units = " ".join(f"w{unit}" for unit in range(position.UNITS))
    body = f"""{SOURCE}
Vspine     vcc_sp    0  {{vcc}}

* two consecutive coarse cells, each with a tap and a second-level mux
Xcell1     vcc 0 vbn ckinp ckinn bp bn                               cml_delay
Xcell2     vcc 0 vbn bp bn cp cn                                     cml_delay
Xtapo      vcc 0 vbn bp bn top ton                                   cml_tap
Xtape      vcc 0 vbn cp cn tep ten                                   cml_tap
Xmuxo2     vcc vdd 0 vbn top ton bp bn 0 aop aon                     cml_mux2
Xmuxe2     vcc vdd 0 vbn tep ten cp cn 0 aep aen                     cml_mux2
{wires(("b", "5f"), ("c", "5f"), ("to", "15f"), ("te", "15f"), ("ao", "10f"), ("ae", "10f"))}

* last mux levels, the interpolator at P = {place} and the driver
{code_sources(place)}
Xmuxo      vcc_d vdd_d 0 vbn_d aop aon bp bn 0 op on                 cml_mux2
Xmuxe      vcc_d vdd_d 0 vbn_d aep aen cp cn 0 ep en                 cml_mux2
Xinterp    vcc_d vdd_d 0 vbn_d ep en op on {units} yp yn             interp
Xdriver    vcc_d 0 vbn_d yp yn outp outn                             cml_driver

* first spine segment and repeater as the load
Xspbias    vcc_sp 0 vbn_sp cm_sp                                     spine_bias
Xseg       outp outn segp segn cm_sp 0                               spine_seg
Xrep       vcc_sp 0 vbn_sp segp segn repp repn                       spine_rep
Xnext      repp repn nextp nextn cm_sp 0                             spine_seg
"""
    nodes = [Node("mux3", "ep", "en", under("xmuxe", *MUX_DEVICES), 0.5e-15),
             Node("interp", "yp", "yn", ["xinterp"], 0.15e-15),
             Node("front", "xdriver.fp", "xdriver.fn", under("xdriver", "xrcp", "xrcn", "xrfp", "xrfn"), 0.1e-15),
             Node("couple", "xdriver.bp", "xdriver.bn", under("xdriver", "xrbp", "xrbn"), 0.05e-15),
             Node("mid", "xdriver.midp", "xdriver.midn", under("xdriver", "xrap", "xran", "xqap", "xqan", "xmta"), 0.06e-15),
             Node("driver", "outp", "outn", under("xdriver", "xrp", "xrn", "xqp", "xqn", "xmt"), 0.3e-15)]
    return Deck("output", f"last mux levels, interpolator at P = {place} and driver", body, nodes, ("repp", "repn"),
                parents=["spine"])


def detector_deck():
    """The detector's reference buffer at the pins, with IBUF on ckin; the returned clock at the same phase.

    The detector may be the extracted netlist, whose devices carry no block's name, so every device of the
    detector is taken at the buffer's output: the sampler's noise seen there is counted with the buffer's.
    """
    body = f"""{SOURCE}
Vrtp       rsrcp     0  pulse({{vcc}} {{vcc-0.3}} 0 30p 30p {{period/2-30p}} {{period}})
Vrtn       rsrcn     0  pulse({{vcc-0.3}} {{vcc}} 0 30p 30p {{period/2-30p}} {{period}})
Rrtp       rsrcp     ckretp  50
Rrtn       rsrcn     ckretn  50

* detector at the pins, IBUF on ckin and its dummy on ckret
Xibuf      vcc 0 vbn ckinp ckinn inp inn                             cml_buf
Xdummy     vcc 0 vbn ckretp ckretn dummyp dummyn                     cml_buf
Xdut       vcc_d 0 vbn_d ckinp ckinn ckretp ckretn decp decn         detector
Xdecconv   vcc vdd 0 vbn decp decn dec                               cml2cmos
"""
    nodes = [Node("buffer", "xdut.rbp", "xdut.rbn", ["xdut"], 0.06e-15)]
    # The extracted detector's transients take KLU, with the shunts that its floating metal needs for KLU's
    # pivots, as in the model's decks; .noise keeps ngspice's own solver, because KLU breaks it.
    return Deck("detector", "detector reference buffer", body, nodes, ("xdut.rbp", "xdut.rbn"),
                solver="klu rshunt=1e12")


def path_decks():
    return [ibuf_deck(), cell_deck(), tap_deck(), mux_deck(1), mux_deck(2), output_deck()]


# ---------------------------------------------------------------- deck text

def head(deck, environment, title):
    parents = "\n".join(f".include {ROOT}/cells/top/{name}.sp" for name in deck.parents)
    return f"""Cuydel jitter deck: {deck.about}, {title}
.include {environment['header']}
.include {environment['netlist']}
.include {ROOT}/cells/top/coarse_line.sp
{parents}
.param vdd={environment['vdd']} vcc={environment['vcc']}
.param period={PERIOD:.6e}

* supplies
Vvcc       vcc       0  {{vcc}}
Vvdd       vdd       0  {{vdd}}

* tail bias stand-in of the block benches
XRref      vcc       vbn  0  rsil          w=0.5u l=700u
XMref      vbn       vbn  0  0  sg13_lv_nmos  w=1u  l=0.5u  ng=1
"""


def step_times(kicks):
    """(first period after the kicks, start of each supply step in s, last period)."""
    end = WARM + 2 + GAP * kicks + 2
    found, start = {}, end + STEP_READ
    for name in STEPS:
        found[name] = (start + 0.37) * PERIOD
        start += STEP_HOLD
    return end, found, start


def own_supplies(steps=None):
    """The cell's own vbn, vcc and vdd, each stepped once at steps[name] when given."""
    lines = ["* the cell's own bias and supplies, stepped once after the kicks"]
    for name, size in STEPS.items():
        if steps is None:
            lines.append(f"Vs{name:<8} {name}_d  {name}  0")
        else:
            start = steps[name]
            lines.append(f"Vs{name:<8} {name}_d  {name}  pwl(0 0 {start:.6e} 0 {start + 50e-12:.6e} {size:g})")
    return "\n".join(lines)


def kick_sources(deck, kicks):
    """One pwl current source a node, into its plus side, a kick of the node's charge at each of its times."""
    lines = ["* charge kicks, each in a period of its own"]
    for node in deck.nodes:
        current = node.charge / (2 * KICK_RAMP)
        points = ["0 0"]
        for name, start in kicks:
            if name == node.name:
                points.append(f"{start:.6e} 0 {start + KICK_RAMP:.6e} {current:.4e} {start + 2 * KICK_RAMP:.6e} "
                              f"{current:.4e} {start + 3 * KICK_RAMP:.6e} 0")
        lines.append(f"Ik_{node.name:<8} {node.minus} {node.plus} pwl({' '.join(points)})")
    return "\n".join(lines)


def difference(plus, minus):
    return f"v({plus})-v({minus})"


def bias_text(deck, environment):
    nodes = " ".join(difference(node.plus, node.minus) for node in deck.nodes)
    pins = " ".join(f"v({pin})" for pin in deck.pins)
    return f"""{head(deck, environment, "bias run")}
{own_supplies()}
{deck.body}
.options method=trap {deck.solver}
.control
tran 1p {(WARM + 2) * PERIOD:.6e} 0 {MAX_STEP:.3e}
wrdata bias_nodes.txt {difference(*deck.probe)} {nodes}
wrdata bias_pins.txt {pins}
rusage time
.endc
.end
"""


def kick_text(deck, environment, kicks):
    _, steps, stop = step_times(len(kicks))
    return f"""{head(deck, environment, "kicks and supply steps")}
{own_supplies(steps)}
{kick_sources(deck, kicks)}
{deck.body}
.options method=trap {deck.solver}
.control
tran 1p {stop * PERIOD:.6e} 0 {MAX_STEP:.3e}
wrdata kicks.txt {difference(*deck.probe)}
rusage time
.endc
.end
"""


def noise_text(deck, environment, points):
    """.noise at each bias point, (node, offset, {pin: volts}), every node held there through an inductor."""
    pins = "\n".join(f"Vpin{index:<4} hold{index} 0 0\nLpin{index:<4} hold{index} {pin} {PIN_HENRY:g}"
                     for index, pin in enumerate(deck.pins))
    probes = "\n".join(f"Iz_{node.name:<8} {node.minus} {node.plus} dc 0 ac 0" for node in deck.nodes)
    runs = []
    for number, (name, _, volts) in enumerate(points):
        node = next(item for item in deck.nodes if item.name == name)
        lines = [f"alter vpin{index} dc = {volts[pin]:.9f}" for index, pin in enumerate(deck.pins)]
        lines += [f"alter @iz_{other.name}[acmag] = {1 if other.name == name else 0}" for other in deck.nodes]
        lines += [f"noise v({node.plus},{node.minus}) iz_{name} dec {NOISE_POINTS} {BAND[0]:g} {FIT_TOP:g} 1",
                  "setplot noise1", f"write point{number}.raw", "destroy all"]
        runs.append("\n".join(lines))
    body = "\n".join(runs)
    return f"""{head(deck, environment, "noise at the bias points")}
{own_supplies()}
{deck.body}
* every node held at the bias point: a pin is a short at DC and open over the band
{pins}

* kick probes, the input of each .noise
{probes}

.options method=trap
.control
set filetype=ascii
{body}
rusage time
.endc
.end
"""


# ---------------------------------------------------------------- running

FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|iteration limit|"
                    r"operating point (could not be simulated|failed)|Transient op failed")


def run(folder, name, text):
    """Runs one deck in its folder; returns its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or FAILED.search(log):
        raise JitterError(f"ngspice failed on {folder / name}.sp: see {name}.log")
    try:
        return cpu.seconds(log)
    except ValueError:
        raise JitterError(f"{folder / name}.log: no CPU time") from None


def read_raw(path):
    """An ngspice ascii raw file of real vectors: {name: array}; a repeated name keeps its first vector."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise JitterError(f"{path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise JitterError(f"{path}: not an ngspice ascii raw file") from None
    if len(numbers) != points * (count + 1):
        raise JitterError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    data = numpy.array(numbers, float).reshape(points, count + 1)[:, 1:]
    found = {}
    for index, name in enumerate(names):
        found.setdefault(name, data[:, index])
    return found


def device_totals(vectors):
    """Each device's total output noise, {instance path: V/rtHz}, from onoise_<letter>.<path>.<model>.

    A device's parts carry its total's name with a suffix, so a name that extends another by _suffix is a part.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    found = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise")]
        if "." not in name or any(name[:index] in known for index in cuts):
            continue
        found[name.split(".", 1)[1].rsplit(".", 1)[0]] = vectors[name]
    if not found:
        raise JitterError("no device noise in the .noise output")
    return found


def owned(totals, prefixes):
    chosen = [path for path in totals if any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)]
    if not chosen:
        raise JitterError(f"no noise source under {', '.join(prefixes)}")
    return chosen


def current_noise(vectors, prefixes):
    """(white A^2/Hz, flicker A^2) of the node's own devices as a differential current at the node.

    The node's impedance is .noise's output over its input-referred noise, the kick probe being the input.
    The density is fitted as W + K/f by least squares relative to itself.
    """
    frequency = vectors.get("frequency")
    if frequency is None or "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise JitterError("the .noise output lacks its spectra")
    impedance = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    totals = device_totals(vectors)
    density = sum(totals[path] ** 2 for path in owned(totals, prefixes)) / impedance ** 2
    inside = frequency <= FIT_TOP * 1.001
    if inside.sum() < 3 or not numpy.all(numpy.isfinite(density[inside])) or numpy.any(density[inside] <= 0):
        raise JitterError("the node's noise density is not finite and positive")
    frequency, density = frequency[inside], density[inside]
    matrix = numpy.stack([1 / density, 1 / (frequency * density)], axis=1)
    white, flicker = numpy.linalg.lstsq(matrix, numpy.ones(frequency.size), rcond=None)[0]
    return max(float(white), 0.0), max(float(flicker), 0.0)


# ---------------------------------------------------------------- kicks and bias points

def edges(time, value, rising=True):
    """Crossings of zero, each refined by a cubic through the four samples around it.

    Linear interpolation between steps of up to MAX_STEP moved single edges by up to 55 fs, as much as a
    small kick's effect.
    """
    found = measure.crossings(time, value, rising=rising)
    index = numpy.clip(numpy.searchsorted(time, found) - 1, 1, time.size - 3)
    refined = []
    for edge, at in zip(found, index):
        span = slice(at - 1, at + 3)
        scale = time[at + 1] - time[at]
        roots = numpy.roots(numpy.polyfit((time[span] - edge) / scale, value[span], 3))
        roots = roots[numpy.isreal(roots)].real
        roots = roots[numpy.abs(roots) < 1]
        refined.append(edge + scale * roots[numpy.argmin(numpy.abs(roots))] if roots.size else edge)
    return numpy.array(refined)


def window(time, value, crossing, fraction=WINDOW):
    """Times either side of a rising crossing at which the node reaches fraction of its swing."""
    inside = (time > crossing - PERIOD / 2) & (time < crossing + PERIOD / 2)
    swing = numpy.max(numpy.abs(value[inside]))
    before = inside & (time < crossing) & (value < -fraction * swing)
    after = inside & (time > crossing) & (value > fraction * swing)
    low = time[before][-1] if before.any() else crossing - PERIOD / 2
    high = time[after][0] if after.any() else crossing + PERIOD / 2
    return float(low), float(high)


def offsets(low, high, crossing, spacing):
    """Kick offsets from the crossing at spacing over the window, at most MOST_KICKS, trimmed at the far side."""
    first = math.floor((low - crossing) / spacing)
    last = math.ceil((high - crossing) / spacing)
    while last - first + 1 > MOST_KICKS:
        if -first > last:
            first += 1
        else:
            last -= 1
    return [k * spacing for k in range(first, last + 1)]


@dataclasses.dataclass
class Plan:
    crossing: dict      # node: its rising crossing in the bias period, s
    direction: dict     # node: True when the probe edge that follows it rises
    lag: dict           # node: that probe edge after the crossing, s
    offsets: dict       # node: kick offsets from the crossing, s
    kicks: list         # (node, time) in run order, one every GAP periods


def plan(deck, folder, spacing):
    names = ["probe", *(node.name for node in deck.nodes)]
    time, columns = measure.read_table(folder / "bias_nodes.txt", names)
    probe_rise = measure.crossings(time, columns["probe"], rising=True)
    probe_fall = measure.crossings(time, columns["probe"], rising=False)
    crossing, direction, lag, found, kicks = {}, {}, {}, {}, []
    for node in deck.nodes:
        value = columns[node.name]
        rising = measure.crossings(time, value, rising=True)
        rising = rising[rising > (WARM + 0.25) * PERIOD]
        if rising.size == 0:
            raise JitterError(f"{deck.name}: node {node.name} does not rise in the bias period")
        crossing[node.name] = float(rising[0])
        # a probe on the node itself gives the crossing back
        rise = probe_rise[probe_rise > crossing[node.name] - KICK_RAMP]
        fall = probe_fall[probe_fall > crossing[node.name] - KICK_RAMP]
        if rise.size == 0 and fall.size == 0:
            raise JitterError(f"{deck.name}: no probe edge follows node {node.name}")
        direction[node.name] = bool(fall.size == 0 or (rise.size > 0 and rise[0] < fall[0]))
        lag[node.name] = float((rise[0] if direction[node.name] else fall[0]) - crossing[node.name])
        if lag[node.name] > 0.75 * PERIOD:
            raise JitterError(f"{deck.name}: the probe edge comes {lag[node.name] * 1e12:.0f} ps after node {node.name}")
        low, high = window(time, value, crossing[node.name])
        found[node.name] = offsets(low, high, crossing[node.name], spacing)
    for node in deck.nodes:
        for offset in found[node.name]:
            period = WARM + 2 + GAP * len(kicks)
            kicks.append((node.name, crossing[node.name] + (period - WARM) * PERIOD + offset))
    return Plan(crossing, direction, lag, found, kicks)


def bias_points(deck, folder, schedule):
    """Pin voltages at each bias point: node, offset -> {pin: volts}, from the bias run."""
    time, columns = measure.read_table(folder / "bias_pins.txt", deck.pins)
    points = []
    for node in deck.nodes:
        for offset in schedule.offsets[node.name]:
            at = schedule.crossing[node.name] + offset
            points.append((node.name, offset, {pin: float(numpy.interp(at, time, columns[pin])) for pin in deck.pins}))
    return points


def probe_phase(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        raise JitterError(f"no probe edge between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return numpy.mod(inside, PERIOD)


def responses(deck, folder, schedule):
    """Delay change of each kick's probe edge, and of the edge one period later, from the kick run.

    The baseline is the probe edge's phase in the unkicked periods before the first kick and after the last.
    """
    time, columns = measure.read_table(folder / "kicks.txt", ["probe"])
    end, steps, _ = step_times(len(schedule.kicks))
    found_edges = {rising: edges(time, columns["probe"], rising) for rising in (True, False)}
    found, residues = {node.name: [] for node in deck.nodes}, {node.name: [] for node in deck.nodes}
    for number, (name, kick) in enumerate(schedule.kicks):
        rising = schedule.direction[name]
        period = WARM + 2 + GAP * number
        crossing = schedule.crossing[name] + (period - WARM) * PERIOD
        expected = crossing + schedule.lag[name]
        before = numpy.concatenate([probe_phase(found_edges[rising], (WARM - 4) * PERIOD, (WARM + 1) * PERIOD),
                                    probe_phase(found_edges[rising], end * PERIOD, (end + STEP_READ) * PERIOD)])
        base = float(numpy.median(numpy.unwrap(before * 2 * math.pi / PERIOD) * PERIOD / (2 * math.pi)))
        picks = []
        for shift in (0, 1) if GAP > 1 else (0,):
            near = found_edges[rising][numpy.abs(found_edges[rising] - expected - shift * PERIOD) < PERIOD / 4]
            if near.size != 1:
                raise JitterError(f"{deck.name}: {near.size} probe edges near kick {number} of node {name}")
            phase = (near[0] - base) % PERIOD
            picks.append(phase - PERIOD if phase > PERIOD / 2 else phase)
        found[name].append(picks[0])
        residues[name].append(picks[1] if GAP > 1 else math.nan)
    return {name: numpy.array(value) for name, value in found.items()}, \
        {name: numpy.array(value) for name, value in residues.items()}


def step_sensitivity(folder, schedule):
    """Delay change of the probe per volt of each own supply step, both edge directions averaged."""
    time, columns = measure.read_table(folder / "kicks.txt", ["probe"])
    end, steps, _ = step_times(len(schedule.kicks))
    found, last = {}, None

    def delay(start):
        phases = [probe_phase(edges(time, columns["probe"], rising), start * PERIOD,
                              (start + STEP_READ) * PERIOD) for rising in (True, False)]
        return float(numpy.mean([numpy.mean(numpy.unwrap(p * 2 * math.pi / PERIOD)) * PERIOD / (2 * math.pi) for p in phases]))

    last = delay(end)
    for name, size in STEPS.items():
        start = round(steps[name] / PERIOD - 0.37)
        after = delay(start + STEP_HOLD - STEP_READ)
        change = (after - last + PERIOD / 2) % PERIOD - PERIOD / 2
        found[name] = change / size
        last = after
    return found


@dataclasses.dataclass
class NodeJitter:
    name: str
    white: float            # s^2 a edge
    flicker: float          # s^2 over BAND
    area: float             # flicker jitter density times f, s^2
    coarse: float           # white and flicker at twice the spacing, s^2
    peak: float             # largest |h|, s/C
    ends: float             # larger |h| at the window's two ends over the peak
    kicks: int
    residue: float          # largest change of the edge after a kick over the largest kicked one

    @property
    def sigma(self):
        return math.sqrt(self.white + self.flicker)


@dataclasses.dataclass
class DeckJitter:
    name: str
    nodes: dict             # node: NodeJitter
    sensitivity: dict       # s/V of the own vbn, vcc and vdd
    cpu_seconds: float = 0.0


def node_jitter(h, white, flicker, spacing):
    """(white s^2, flicker s^2, area s^2) of one node from its ISF and its sources at spacing."""
    white_part = 0.5 * float(numpy.sum(white * h ** 2)) * spacing
    area = float(numpy.sum(h * numpy.sqrt(flicker))) * spacing
    return white_part, area ** 2 * math.log(BAND[1] / BAND[0]), area ** 2


def reduce(deck, folder, schedule, points, spacing):
    delays, residues = responses(deck, folder, schedule)
    sources = {}
    for number, (name, _, _) in enumerate(points):
        node = next(item for item in deck.nodes if item.name == name)
        sources.setdefault(name, []).append(current_noise(read_raw(folder / f"point{number}.raw"), node.devices))
    nodes = {}
    for node in deck.nodes:
        h = delays[node.name] / node.charge
        white = numpy.array([item[0] for item in sources[node.name]])
        flicker = numpy.array([item[1] for item in sources[node.name]])
        part_white, part_flicker, area = node_jitter(h, white, flicker, spacing)
        coarse = sum(node_jitter(h[::2], white[::2], flicker[::2], 2 * spacing)[:2])
        peak = float(numpy.max(numpy.abs(h)))
        if not peak > 0:
            raise JitterError(f"{deck.name}: no kick at node {node.name} moved the probe")
        residue = float(numpy.max(numpy.abs(residues[node.name]))) / float(numpy.max(numpy.abs(delays[node.name])))
        nodes[node.name] = NodeJitter(node.name, part_white, part_flicker, area, coarse, peak,
                                      max(abs(h[0]), abs(h[-1])) / peak, h.size, residue)
    return DeckJitter(deck.name, nodes, step_sensitivity(folder, schedule))


def measure_cell(deck, folder, environment, spacing=SPACING, pool=None):
    """Runs a cell's three decks in folder and reduces them; the kick and noise runs go side by side."""
    folder = pathlib.Path(folder)
    deck = dataclasses.replace(deck, pins=all_pins(deck, environment))
    seconds = run(folder, "bias", bias_text(deck, environment))
    schedule = plan(deck, folder, spacing)
    points = bias_points(deck, folder, schedule)
    if pool is None:
        seconds += run(folder, "kicks", kick_text(deck, environment, schedule.kicks))
        seconds += run(folder, "noise", noise_text(deck, environment, points))
    else:
        kicked = pool.submit(run, folder, "kicks", kick_text(deck, environment, schedule.kicks))
        seconds += run(folder, "noise", noise_text(deck, environment, points))
        seconds += kicked.result()
    result = reduce(deck, folder, schedule, points, spacing)
    result.cpu_seconds = seconds
    return result


# ---------------------------------------------------------------- every node of a deck

def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in a netlist's text."""
    found, current = {}, None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = found.setdefault(tokens[1].lower(), (ports, []))[1]
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current.append(element(tokens))
    return found


def element(tokens):
    """(instance, nodes, model) of one element line, lower case."""
    name = tokens[0].lower()
    plain = [token.lower() for token in tokens[1:] if "=" not in token]
    if name[0] == "x":
        return name, plain[:-1], plain[-1]
    if name[0] in "vi" or name[0] in "rlcbe":
        return name, plain[:2], ""
    return name, plain[:-1], plain[-1] if plain else ""


def instance_nodes(library, model, path, depth=0):
    """Internal nodes of one instance of model, as path.node, its own sub-instances included."""
    if model not in library or depth > 4:
        return []
    ports, elements = library[model]
    found = []
    for instance, nodes, inner in elements:
        for node in nodes:
            if node not in ports and node != "0" and f"{path}.{node}" not in found:
                found.append(f"{path}.{node}")
        if instance.startswith("x") and inner in library:
            found += instance_nodes(library, inner, f"{path}.{instance}", depth + 1)
    return found


def all_pins(deck, environment):
    """Every node of the deck that no voltage source sets: the top level's and each instance's own."""
    texts = [pathlib.Path(environment["netlist"]).read_text(errors="replace")]
    texts += [(ROOT / "cells" / "top" / f"{name}.sp").read_text() for name in ["coarse_line", *deck.parents]]
    library = {}
    for text in texts:
        library.update(subcircuits(text))
    text = head(deck, environment, "").split("\n", 1)[1] + own_supplies() + "\n" + deck.body
    top = [element(line.split()) for line in text.splitlines()
           if line.strip() and line.strip()[0].lower() in "xvrcil"]
    driven = {"0", "vcc", "vdd"}
    for instance, nodes, _ in top:
        if instance[0] == "v":
            driven.update(nodes)
    pins = []
    for instance, nodes, model in top:
        for node in nodes:
            if node not in driven and node not in pins:
                pins.append(node)
        if instance.startswith("x"):
            pins += [node for node in instance_nodes(library, model, instance) if node not in pins]
    return pins


# ---------------------------------------------------------------- bias_gen's own noise at vbn

BIAS_SETTLE_NS = 60.0

VBN_LOAD = """* vbn load: the IP's 440 unit tail gates and their wire, drains at a CML tail's level
Vtail      tail    0  0.7
Xload      tail    vbn  0  0  sg13_lv_nmos  w=440u  l=0.5u  ng=440
Cwire      vbn     0  200f
Cready     bias_ready 0  5f
"""


def bias_gen_text(environment, title, ramp):
    """bias_gen with the IP's vbn load; ramp: the supplies rise from zero in 2 ns, else they are DC."""
    supply = (lambda name: f"pwl(0 0 2n {{{name}}})") if ramp else (lambda name: f"{{{name}}}")
    return f"""Cuydel jitter deck: bias_gen at its load, {title}
.include {environment['header']}
.include {environment['netlist']}
.param vdd={environment['vdd']} vcc={environment['vcc']}

* supplies; tails_on from the logic's standard cell
Vvcc       vcc     0  {supply('vcc')}{'' if ramp else ' ac 1'}
Vvdd       vdd     0  {supply('vdd')}
Vtails     ton     0  {supply('vdd')}
Rtails     ton     tails_on  1k
Xbias      vcc vdd 0 tails_on bias_ready vbn                         bias_gen

{VBN_LOAD}"""


def bias_noise(folder, environment):
    """(rms volts over BAND, frequency, V/rtHz) of vbn from bias_gen's devices and its load's.

    bias_gen has no operating point that ngspice finds at full supply, so it settles from a supply ramp in a
    transient and every node is held at the end's voltages for .noise.
    """
    folder = pathlib.Path(folder)
    library = subcircuits(pathlib.Path(environment["netlist"]).read_text(errors="replace"))
    if "bias_gen" not in library:
        raise JitterError("the netlist has no bias_gen")
    pins = ["vbn", "bias_ready", "tails_on", *instance_nodes(library, "bias_gen", "xbias")]
    settle = f"""{bias_gen_text(environment, "settling from the supply ramp", True)}
.options method=trap
.control
tran 0.1n {BIAS_SETTLE_NS}n 0 0.5n
wrdata bias_settled.txt {' '.join(f'v({pin})' for pin in pins)}
rusage time
.endc
.end
"""
    seconds = run(folder, "bias_settle", settle)
    time, columns = measure.read_table(folder / "bias_settled.txt", pins)
    held = "\n".join(f"Vpin{index:<4} hold{index} 0 {columns[pin][-1]:.9f}\nLpin{index:<4} hold{index} {pin} {PIN_HENRY:g}"
                     for index, pin in enumerate(pins))
    noise = f"""{bias_gen_text(environment, "noise at its settled point", False)}
* every node held at the settled point: a pin is a short at DC and open over the band
{held}

.control
set filetype=ascii
noise v(vbn) vvcc dec 10 {BAND[0]:g} {BAND[1]:g}
setplot noise1
write vbn_noise.raw
rusage time
.endc
.end
"""
    seconds += run(folder, "bias_noise", noise)
    vectors = read_raw(folder / "vbn_noise.raw")
    frequency, density = vectors["frequency"], vectors["onoise_spectrum"]
    return math.sqrt(float(numpy.trapezoid(density ** 2, frequency))), frequency, density, seconds


# ---------------------------------------------------------------- second method: seeded noise in a transient

SEEDED_PERIODS = 300
SEEDED_STEP = 2e-12


def seeded_sources(deck, schedule, points_sources, stop, seed):
    """One seeded pwl current a node: white Gaussian samples every SEEDED_STEP, scaled each period by the node's
    own density W(t) from .noise at the bias points, held at the window's end values outside it."""
    generator = numpy.random.default_rng(seed)
    lines = ["* seeded noise currents, one a node, W(t) from .noise at the bias points"]
    time = numpy.arange(0, stop, SEEDED_STEP)
    for node in deck.nodes:
        offsets_node = numpy.array(schedule.offsets[node.name])
        white = numpy.array([item[0] for item in points_sources[node.name]])
        phase = (time - schedule.crossing[node.name] + PERIOD / 2) % PERIOD - PERIOD / 2
        density = numpy.interp(phase, offsets_node, white)
        # one-sided W over samples held SEEDED_STEP apart: variance W / (2 step)
        current = generator.standard_normal(time.size) * numpy.sqrt(density / (2 * SEEDED_STEP))
        points = " ".join(f"{t:.5e} {i:.4e}" for t, i in zip(time, current))
        lines.append(f"Inoise_{node.name:<6} {node.minus} {node.plus} pwl({points})")
    return "\n".join(lines)


def seeded_jitter(deck, folder, environment, seed=1):
    """(rms jitter of the probe's edges with seeded noise currents, the first method's white figure), s.

    The cell deck is run by measure_cell first in the same folder; its bias points give the densities.
    """
    folder = pathlib.Path(folder)
    deck = dataclasses.replace(deck, pins=all_pins(deck, environment))
    result = measure_cell(deck, folder, environment)
    schedule = plan(deck, folder, SPACING)
    points = bias_points(deck, folder, schedule)
    sources = {}
    for number, (name, _, _) in enumerate(points):
        node = next(item for item in deck.nodes if item.name == name)
        sources.setdefault(name, []).append(current_noise(read_raw(folder / f"point{number}.raw"), node.devices))
    stop = (WARM + SEEDED_PERIODS) * PERIOD
    text = f"""{head(deck, environment, "seeded noise currents")}
{own_supplies()}
{seeded_sources(deck, schedule, sources, stop, seed)}
{deck.body}
.options method=trap {deck.solver}
.control
tran 1p {stop:.6e} 0 {SEEDED_STEP:.3e}
wrdata seeded.txt {difference(*deck.probe)}
rusage time
.endc
.end
"""
    seconds = run(folder, "seeded", text)
    time, columns = measure.read_table(folder / "seeded.txt", ["probe"])
    spread = []
    for rising in (True, False):
        found = edges(time, columns["probe"], rising)
        found = found[found > WARM * PERIOD]
        if found.size < SEEDED_PERIODS - 2:
            raise JitterError(f"{found.size} probe edges in {SEEDED_PERIODS} periods")
        phase = numpy.unwrap(numpy.mod(found, PERIOD) * 2 * math.pi / PERIOD) * PERIOD / (2 * math.pi)
        spread.append(float(numpy.std(phase - numpy.polyval(numpy.polyfit(found, phase, 1), found))))
    white = math.sqrt(sum(node.white for node in result.nodes.values()))
    return float(numpy.mean(spread)), white, result, seconds
