# ------------------------------------------------------------------------------------------------------------
# jitter.py   Cell jitter from impulse sensitivity and .noise
# ------------------------------------------------------------------------------------------------------------
"""Random jitter of the cells of the path, an estimate, each cell in a deck with its real driver and load.

Each deck is clocked at 2.0 GHz through 50 ohm with 30 ps edges and runs three times:

- bias: a transient through the warm-up and one more period, which gives each noisy node's rising crossing
  and every node's voltage at each bias point;
- kicks: the same transient with small charge kicks stepped across a whole period around the rising crossing of
  each noisy node, each followed over the probe edges until its effect has decayed, then a small step on the
  cell's own vbn, vcc and vdd;
- noise: .noise at each bias point, every node of the deck held at the transient's voltage through a large
  inductor, which sets the operating point and is open over the band.

A kick's delay change at the probe's next edge and each later one, per unit charge, is the node's impulse
sensitivity h(t), t running back over as many periods as the kick is followed. The node's own
devices' noise at the node, over the node's impedance (.noise's output over its input-referred noise, the kick
probe being the input), is an equivalent differential noise current, fitted as S(f) = W + K/f. The cell's
jitter per edge is then

    sigma_white^2   = 1/2 sum_nodes integral W(t) h(t)^2 dt
    sigma_flicker^2 = sum_nodes (integral h(t) sqrt(K(t)) dt)^2 ln(f_high / f_low)

over every kick time that moves the probe's rising edge, whose lobe does not change sign. Each source's flicker amplitude is taken as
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

MAX_STEP = 5e-12
KICK_RAMP = 1e-12

# The time step control takes charge errors below chgtol as exact, and its default, 10 fC, is 200 times a kick:
# at 5 ps steps the kicks of one node then read from nothing to twice their neighbours in turn. At 1e-18 C
# they read within 2% of a run at 1 ps steps for a quarter of its CPU (runs hand_cell/ka and kd at ss).
CHARGE_TOLERANCE = 1e-18

# kick grid: POINTS steps across the node's 90% window, steps growing by TAIL_GROWTH from there to half a period
# either side of the crossing
WINDOW = 0.9
POINTS = 8
TAIL_GROWTH = 2.0
FINEST = 1e-12
COARSEST = 25e-12

# a kick's effect on the edges in the last HORIZON of the periods it is followed over must be below DECAYED of
# the node's peak, and the probe's unkicked edge may move by at most SETTLED between the warm-up and the end of
# the kicks
DECAYED = 0.05
HORIZON = 0.25
SETTLED = 20e-15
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
    memory: int = 0         # periods after its own over which a kick still moves the probe
    points: int = POINTS
    coarsest: float = COARSEST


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
    warm: int = WARM
    step: float = MAX_STEP  # largest time step of the kick run
    pairs: bool = True      # each offset kicked with both signs


# ---------------------------------------------------------------- cells and their decks

def clock(name, plus, minus):
    """A differential clock of CML levels, 30 ps edges, that starts halfway through an edge.

    Both sides start at the same level, so the operating point is balanced and every coupling capacitor starts
    near its settled charge. A clock that starts at full swing charged the spine segment's coupling to it, and
    at ss the probe's edge then drifted by 8 ps over the next 12 ns.
    """
    def side(high, low):
        return (f"pwl(0 {{vcc-0.15}} 15p {low} {{period/2-15p}} {low} {{period/2+15p}} {high} "
                f"{{period-15p}} {high} {{period+15p}} {low}) r=15p")
    return (f"V{name}p{'':<{9 - len(name)}}{plus}  0  {side('{vcc}', '{vcc-0.3}')}\n"
            f"V{name}n{'':<{9 - len(name)}}{minus}  0  {side('{vcc-0.3}', '{vcc}')}")


SOURCE = f"""* clock from the PLL: CML levels behind 50 ohm, 30 ps edges
{clock("ck", "srcp", "srcn")}
Rsrcp      srcp      ckinp  50
Rsrcn      srcn      ckinn  50
"""


# Wire loads of the line's and the mux trees' nets, as in coarse_line.sp and mux8.sp: the line's nodes 8 fF, its
# taps 18 fF, and each mux level's output by level (the last one's run to the interpolator).
LEVEL_WIRE = {1: "25f", 2: "47f", 3: "14f"}


def wires(*items):
    """Wire loads, one capacitor a side: (node, value)."""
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
{wires(("b", "6f"), ("c", "8f"), ("tc", "18f"))}
"""
    # the probe follows coarse cell 0's base coupling, which holds a kick's effect over two more periods
    nodes = [Node("ibuf", "bp", "bn", under("xdut", "xrp", "xrn", "xqp", "xqn", "xmt"), 60e-18, memory=2, points=12)]
    # IBUF's kicks move the probe by about 60 fs, and at 5 ps steps their even part was larger than that; at
    # 1 ps it was a hundredth of the peak, so each offset is kicked once
    return Deck("ibuf", "IBUF into coarse cell 0", body, nodes, ("cp", "cn"), step=1e-12, pairs=False)


def cell_deck():
    body = f"""{SOURCE}
* coarse cell behind a coarse cell, into the next, each with its tap
Xdrive     vcc 0 vbn ckinp ckinn bp bn                               cml_delay
Xdut       vcc_d 0 vbn_d bp bn cp cn                                 cml_delay
Xload      vcc 0 vbn cp cn dp dn                                     cml_delay
Xtapc      vcc 0 vbn cp cn tcp tcn                                   cml_tap
Xtapd      vcc 0 vbn dp dn tdp tdn                                   cml_tap
{wires(("b", "8f"), ("c", "8f"), ("d", "8f"), ("tc", "18f"), ("td", "18f"))}
"""
    nodes = []
    for stage, devices in CELL_STAGES.items():
        plus, minus = ("cp", "cn") if stage == "out" else (f"xdut.{stage}p", f"xdut.{stage}n")
        # The probe follows the next cell's base coupling, 74 fF on 2.5 kohm, which holds a kick's effect for about
        # 0.3 ns at ss and 125 C, so the kicks are followed over two more periods; m1's had fallen to 3% after one.
        memory = 1 if stage == "m1" else 2
        points = 6 if stage == "b4" else POINTS
        nodes.append(Node(stage, plus, minus, under("xdut", *devices), 60e-18 if stage == "out" else 40e-18,
                          memory, points))
    return Deck("cell", "coarse cell between two coarse cells", body, nodes, ("dp", "dn"))


def tap_deck():
    body = f"""{SOURCE}
* tap buffer on a coarse cell, into a first-level mux input
Xdrive     vcc 0 vbn ckinp ckinn bp bn                               cml_delay
Xnext      vcc 0 vbn bp bn cp cn                                     cml_delay
Xdut       vcc_d 0 vbn_d bp bn tp tn                                 cml_tap
Xload      vcc vdd 0 vbn tp tn cp cn 0 yp yn                         cml_mux2
{wires(("b", "8f"), ("c", "8f"), ("t", "18f"), ("y", LEVEL_WIRE[1]))}
"""
    nodes = [Node("tap", "tp", "tn", under("xdut", "xrp", "xrn", "xqp", "xqn", "xm"), 60e-18)]
    return Deck("tap", "tap buffer into a mux input", body, nodes, ("yp", "yn"))


def mux_deck(level):
    """Mux level 1 or 2 behind its real driver and into the next level.

    The idle input of each mux2 takes the coarse cell's output, a clock at another phase, as an idle tap does.
    """
    chain = ["Xdrive     vcc 0 vbn ckinp ckinn bp bn                               cml_delay",
             "Xtap       vcc 0 vbn bp bn tp tn                                     cml_tap",
             wires(("b", "8f"), ("t", "18f"))]
    previous = "t"
    for index in range(1, level):
        chain.append(f"Xmux{index}      vcc vdd 0 vbn {previous}p {previous}n bp bn 0 a{index}p a{index}n     cml_mux2")
        chain.append(wires((f"a{index}", LEVEL_WIRE[index])))
        previous = f"a{index}"
    chain += [f"Xdut       vcc_d vdd_d 0 vbn_d {previous}p {previous}n bp bn 0 yp yn        cml_mux2",
              "Xload      vcc vdd 0 vbn yp yn bp bn 0 zp zn                         cml_mux2",
              wires(("y", LEVEL_WIRE[level]), ("z", LEVEL_WIRE[level + 1]))]
    body = f"{SOURCE}\n* mux level {level} behind its driver and into the next level\n" + "\n".join(chain) + "\n"
    # at 8 points across each window the second level moved by 10% on every other kick
    nodes = [Node(f"mux{level}", "yp", "yn", under("xdut", *MUX_DEVICES), 60e-18, memory=1, points=12)]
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
{wires(("b", "8f"), ("c", "8f"), ("to", "18f"), ("te", "18f"), ("ao", LEVEL_WIRE[2]), ("ae", LEVEL_WIRE[2]))}

* last mux levels, the interpolator at P = {place} and the driver
{code_sources(place)}
Xmuxo      vcc_d vdd_d 0 vbn_d aop aon bp bn 0 op on                 cml_mux2
Xmuxe      vcc_d vdd_d 0 vbn_d aep aen cp cn 0 ep en                 cml_mux2
Xinterp    vcc_d vdd_d 0 vbn_d ep en op on {units} yp yn             interp
{wires(("e", LEVEL_WIRE[3]), ("o", LEVEL_WIRE[3]))}
Xdriver    vcc_d 0 vbn_d yp yn outp outn                             cml_driver

* first spine segment and repeater as the load
Xspbias    vcc_sp 0 vbn_sp cm_sp                                     spine_bias
Xseg       outp outn segp segn cm_sp 0                               spine_seg
Xrep       vcc_sp 0 vbn_sp segp segn repp repn                       spine_rep
Xnext      repp repn nextp nextn cm_sp 0                             spine_seg
"""
    # The driver's coupling capacitors hold a kick on their bias resistors for 2.5 kohm times 225 fF, about
    # 0.8 ns at ss and 125 C, so each kick there is followed over five more periods, and a kick before them
    # over three, because part of it reaches the coupling as a change of duty. A kick at the last mux level
    # still moved the edges three and four periods later by 13% of its peak at ss, so it is followed over
    # seven. The lobes up to the coupling span most of a period at ss and take fewer, wider steps.
    nodes = [Node("mux3", "ep", "en", under("xmuxe", *MUX_DEVICES), 0.5e-15, memory=7, points=6, coarsest=35e-12),
             Node("interp", "yp", "yn", ["xinterp"], 0.15e-15, memory=3, points=6, coarsest=35e-12),
             Node("front", "xdriver.fp", "xdriver.fn", under("xdriver", "xrfp", "xrfn"), 0.1e-15,
                  memory=3, points=6, coarsest=35e-12),
             Node("couple", "xdriver.bp", "xdriver.bn", under("xdriver", "xrbp", "xrbn", "xrgp", "xrgn"), 0.05e-15, memory=5, points=3,
                  coarsest=50e-12),
             Node("mid", "xdriver.midp", "xdriver.midn", under("xdriver", "xrap", "xran", "xqap", "xqan", "xmta"), 0.06e-15,
                  memory=2),
             Node("driver", "outp", "outn", under("xdriver", "xrp", "xrn", "xqp", "xqn", "xmt"), 0.3e-15, memory=1)]
    # The probe is the spine segment's far end, ahead of its coupling. Behind it, at the repeater's output, a
    # kick at the last mux level at ss still moved the edge three periods later by a fifth of its peak: the
    # coupling, 300 fF on 5 kohm of rsil, keeps a change of duty for about 3 ns at ss and 125 C, and that memory
    # belongs to the spine, not to the IP. The same coupling forgets the start-up as slowly, so this deck warms
    # up for 28 ns before the probe's edge holds within SETTLED.
    return Deck("output", f"last mux levels, interpolator at P = {place} and driver", body, nodes,
                ("xseg.midp", "xseg.midn"), parents=["spine"], warm=56)


def detector_deck():
    """The detector's reference buffer at the pins, with IBUF on ckin; the returned clock at the same phase.

    The detector may be the extracted netlist, whose devices carry no block's name, so every device of the
    detector is taken at the buffer's output: the sampler's noise seen there is counted with the buffer's.
    """
    body = f"""{SOURCE}
{clock("rt", "rsrcp", "rsrcn")}
Rrtp       rsrcp     ckretp  50
Rrtn       rsrcn     ckretn  50

* detector at the pins, IBUF on ckin and its dummy on ckret
Xibuf      vcc 0 vbn ckinp ckinn inp inn                             cml_buf
Xdummy     vcc 0 vbn ckretp ckretn dummyp dummyn                     cml_buf
Xdut       vcc_d 0 vbn_d ckinp ckinn ckretp ckretn decp decn         detector
Xdecconv   vcc vdd 0 vbn decp decn dec                               cml2cmos
"""
    nodes = [Node("buffer", "xdut.rbp", "xdut.rbn", ["xdut"], 0.06e-15, points=16)]
    # The extracted detector's transients take KLU, with the shunts that its floating metal needs for KLU's
    # pivots, as in the model's decks; .noise keeps ngspice's own solver, because KLU breaks it. The probe is
    # the kicked node itself, and at 5 ps steps its kicks after a crossing read up to a tenth of the peak on
    # the next edge, so its kick run takes 1 ps steps, and each offset is kicked once.
    return Deck("detector", "detector reference buffer", body, nodes, ("xdut.rbp", "xdut.rbn"),
                solver="klu rshunt=1e12", step=1e-12, pairs=False)


def path_decks():
    """The cell decks of the path. The output deck's kicks run as two decks of three nodes each, side by side,
    because in one they took over 9 CPU minutes at ss; the second deck's supply steps are read but not used."""
    output = output_deck()
    return [ibuf_deck(), cell_deck(), tap_deck(), mux_deck(1), mux_deck(2),
            dataclasses.replace(output, nodes=output.nodes[:3]),
            dataclasses.replace(output, name="output2", nodes=output.nodes[3:])]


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


def step_times(end):
    """(start of each supply step in s, last period), the steps following the reference periods from end."""
    found, start = {}, end + STEP_READ
    for name in STEPS:
        found[name] = (start + 0.37) * PERIOD
        start += STEP_HOLD
    return found, start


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
    """One pwl current source a node, into its plus side, a kick of the node's charge and sign at each time."""
    lines = ["* charge kicks, each followed by the periods it still moves"]
    for node in deck.nodes:
        points = ["0 0"]
        for name, start, _, _, sign in kicks:
            if name == node.name:
                current = sign * node.charge / (2 * KICK_RAMP)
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
tran 1p {(deck.warm + 2) * PERIOD:.6e} 0 {MAX_STEP:.3e}
wrdata bias_nodes.txt {difference(*deck.probe)} {nodes}
wrdata bias_pins.txt {pins}
rusage time
.endc
.end
"""


def kick_text(deck, environment, schedule):
    steps, stop = step_times(schedule.end)
    return f"""{head(deck, environment, "kicks and supply steps")}
{own_supplies(steps)}
{kick_sources(deck, schedule.kicks)}
{deck.body}
.options method=trap chgtol={CHARGE_TOLERANCE:g} {deck.solver}
.control
tran 1p {stop * PERIOD:.6e} 0 {deck.step:.3e}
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


# kicks span one period from a quarter before the rising crossing, so both crossings lie well inside it
FIRST = -PERIOD / 4
LAST = 3 * PERIOD / 4


def fill(start, stop, start_step, stop_step=math.inf):
    """Points strictly between start and stop, steps growing by TAIL_GROWTH away from each side."""
    left, right = [], []
    here, there = start, stop
    grow_left, grow_right = start_step * TAIL_GROWTH, stop_step * TAIL_GROWTH
    while there - here > 1.5 * min(grow_left, grow_right):
        if grow_left <= grow_right:
            here += grow_left
            left.append(here)
            grow_left *= TAIL_GROWTH
        else:
            there -= grow_right
            right.append(there)
            grow_right *= TAIL_GROWTH
    return left + right[::-1]


def offsets(windows, points, coarsest=COARSEST):
    """Kick offsets from the rising crossing over one period, FIRST to LAST.

    points steps span each crossing's 90% window (low, high), and outside them the steps grow by TAIL_GROWTH.
    """
    fine = []
    for low, high in sorted(windows):
        low, high = max(low, FIRST), min(high, LAST)
        if high <= low:
            continue
        step = min(max((high - low) / points, FINEST), coarsest)
        count = max(1, round((high - low) / step))
        if fine and low <= fine[-1][1]:
            low = fine[-1][0]
            step = min(step, fine[-1][2])
            count = max(1, round((high - low) / step))
            fine.pop()
        fine.append((low, high, (high - low) / count))
    if not fine:
        raise JitterError("no crossing window inside the kicked period")
    found = [FIRST] + fill(FIRST, fine[0][0], math.inf, fine[0][2])
    for number, (low, high, step) in enumerate(fine):
        found += [low + k * step for k in range(round((high - low) / step) + 1)]
        if number + 1 < len(fine):
            found += fill(high, fine[number + 1][0], step, fine[number + 1][2])
    found += fill(fine[-1][1], LAST, fine[-1][2]) + [LAST]
    found = sorted(set(round(offset, 16) for offset in found))
    return [offset for offset in found if FIRST <= offset <= LAST]


@dataclasses.dataclass
class Plan:
    crossing: dict      # node: its rising crossing in the bias period, s
    offsets: dict       # node: kick offsets from the crossing, s
    kicks: list         # (node, time, period, periods followed, sign) in run order, each offset twice
    end: int            # first unkicked period after the kicks, where the reference edges are read
    warm: int = WARM
    pairs: bool = True


def plan(deck, folder, points_scale=1.0):
    """The kick schedule from the bias run; points_scale scales every node's points across its windows."""
    names = ["probe", *(node.name for node in deck.nodes)]
    time, columns = measure.read_table(folder / "bias_nodes.txt", names)
    crossing, found, kicks = {}, {}, []
    for node in deck.nodes:
        value = columns[node.name]
        rising = measure.crossings(time, value, rising=True)
        rising = rising[rising > (deck.warm + 0.25) * PERIOD]
        if rising.size == 0:
            raise JitterError(f"{deck.name}: node {node.name} does not rise in the bias period")
        crossing[node.name] = float(rising[0])
        falling = measure.crossings(time, value, rising=False)
        falling = falling[(falling > crossing[node.name]) & (falling < crossing[node.name] + PERIOD)]
        if falling.size == 0:
            raise JitterError(f"{deck.name}: node {node.name} does not fall after its rising crossing")
        windows = [window(time, value, crossing[node.name]), window(time, -value, float(falling[0]))]
        relative = [(low - crossing[node.name], high - crossing[node.name]) for low, high in windows]
        found[node.name] = offsets(relative, max(2, round(node.points * points_scale)), node.coarsest)
    period = deck.warm + 2
    for node in deck.nodes:
        for offset in found[node.name]:
            for sign in (1, -1) if deck.pairs else (1,):
                kicks.append((node.name, crossing[node.name] + (period - deck.warm) * PERIOD + offset, period,
                              node.memory + 1, sign))
                period += node.memory + 1
        # three quiet periods, so the next node's first kick comes after this one's last edge
        period += 3
    return Plan(crossing, found, kicks, period, deck.warm, deck.pairs)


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
    """({node: (labels, changes, horizon, even)}, drift): the delay change of every probe edge a kick can reach,
    the largest change in the last HORIZON of each kick's periods, and the largest even part.

    Each kick is followed over the probe edges, of both directions, whose unkicked times lie within its periods
    followed. An edge is labelled by its direction and its unkicked time from the node's rising crossing, so the
    same edge of every kick shares a column; a column holds zero where its edge came before the kick.

    The reference is the probe edge's phase in the unkicked periods before the first kick and after the last
    one's periods; a probe that moved between the two has not settled, and no figure is given.
    """
    time, columns = measure.read_table(folder / "kicks.txt", ["probe"])
    found_edges = {rising: edges(time, columns["probe"], rising) for rising in (True, False)}
    bases, drift = {}, 0.0
    for rising in (True, False):
        before = probe_phase(found_edges[rising], (schedule.warm - 4) * PERIOD, (schedule.warm + 1) * PERIOD)
        after = probe_phase(found_edges[rising], schedule.end * PERIOD, (schedule.end + STEP_READ) * PERIOD)
        both = numpy.unwrap(numpy.concatenate([before, after]) * 2 * math.pi / PERIOD) * PERIOD / (2 * math.pi)
        early, late = float(numpy.median(both[:before.size])), float(numpy.median(both[before.size:]))
        if abs(late - early) > SETTLED:
            raise JitterError(f"{deck.name}: the probe's unkicked edge moved by {(late - early) * 1e15:.0f} fs from the "
                              f"warm-up to the end of the kicks, over the {SETTLED * 1e15:.0f} fs allowed")
        bases[rising] = ((early + late) / 2) % PERIOD
        drift = max(drift, abs(late - early))
    reads = {node.name: [] for node in deck.nodes}
    for number, (name, kick, period, followed, _) in enumerate(schedule.kicks):
        start = schedule.crossing[name] + (period - schedule.warm) * PERIOD
        changes, horizon = {}, []
        for rising in (True, False):
            first = math.floor((kick - bases[rising]) / PERIOD) + 1
            for count in range(first, first + followed + 1):
                reference = bases[rising] + count * PERIOD
                if not kick < reference <= kick + followed * PERIOD:
                    continue
                near = found_edges[rising][numpy.abs(found_edges[rising] - reference) < PERIOD / 4]
                if near.size != 1:
                    raise JitterError(f"{deck.name}: {near.size} probe edges near {reference * 1e9:.3f} ns after "
                                      f"kick {number} at node {name}")
                # the label: direction and the edge's time from the crossing, in whole periods from the first
                label = (rising, round((reference - start - (bases[rising] - schedule.crossing[name]) % PERIOD) / PERIOD))
                changes[label] = float(near[0] - reference)
                if reference - kick > (followed - HORIZON) * PERIOD:
                    horizon.append(label)
        reads[name].append((changes, horizon))
    found = {}
    for node in deck.nodes:
        labels = sorted(set(label for changes, _ in reads[node.name] for label in changes))
        table = numpy.array([[changes.get(label, 0.0) for label in labels] for changes, _ in reads[node.name]])
        # each offset kicked with both signs: the odd part is the response, the even part holds the time steps'
        # error and the response's second order, both of which cancel in the difference
        if schedule.pairs:
            odd, even = (table[0::2] - table[1::2]) / 2, (table[0::2] + table[1::2]) / 2
        else:
            odd, even = table, numpy.zeros_like(table)
        every = 2 if schedule.pairs else 1
        last = [max([abs(odd[number, labels.index(label)]) for label in reads[node.name][every * number][1]] + [0.0])
                for number in range(odd.shape[0])]
        found[node.name] = (labels, odd, last, float(numpy.max(numpy.abs(even))))
    return found, drift


def step_sensitivity(folder, schedule):
    """Delay change of the probe per volt of each own supply step, both edge directions averaged."""
    time, columns = measure.read_table(folder / "kicks.txt", ["probe"])
    end = schedule.end
    steps, _ = step_times(end)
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
    coarse: float           # white and flicker from every other kick, s^2
    peak: float             # largest |h|, s/C
    ends: float             # largest |h| at the edges in the last HORIZON of a kick's periods, over the peak
    kicks: int
    even: float             # largest even part of a kick pair over the peak

    @property
    def sigma(self):
        return math.sqrt(self.white + self.flicker)


@dataclasses.dataclass
class DeckJitter:
    name: str
    nodes: dict             # node: NodeJitter
    sensitivity: dict       # s/V of the own vbn, vcc and vdd
    drift: float = 0.0      # the probe's unkicked edge, end of the kicks against the warm-up, s
    cpu_seconds: float = 0.0


def node_jitter(offsets, h, white, flicker, rising=None):
    """(white s^2, flicker s^2, area s^2) of one node, a probe edge's mean over both directions.

    h holds the sensitivity at each kick offset, one column for each probe edge the kicks reach, and rising
    tells each column's direction (all rising when not given); white and flicker are the node's sources at the
    offsets. Each column is integrated over the offsets by trapezoids. White parts add in power over the
    columns, flicker areas in sign over each direction's columns.
    """
    offsets = numpy.asarray(offsets, float)
    h = numpy.asarray(h, float).reshape(offsets.size, -1)
    rising = [True] * h.shape[1] if rising is None else list(rising)
    directions = sorted(set(rising))
    white_part = 0.5 * sum(float(numpy.trapezoid(white * h[:, edge] ** 2, offsets)) for edge in range(h.shape[1]))
    areas = [sum(float(numpy.trapezoid(h[:, edge] * numpy.sqrt(flicker), offsets))
                 for edge in range(h.shape[1]) if rising[edge] == direction) for direction in (True, False)]
    area = (areas[0] ** 2 + areas[1] ** 2) / len(directions)
    return white_part / len(directions), area * math.log(BAND[1] / BAND[0]), area


def every_other(count):
    """Indices of every other kick, both ends kept."""
    chosen = list(range(0, count, 2))
    return chosen if chosen[-1] == count - 1 else chosen + [count - 1]


def reduce(deck, folder, schedule, points):
    delays, drift = responses(deck, folder, schedule)
    sources = {}
    for number, (name, _, _) in enumerate(points):
        node = next(item for item in deck.nodes if item.name == name)
        sources.setdefault(name, []).append(current_noise(read_raw(folder / f"point{number}.raw"), node.devices))
    nodes = {}
    for node in deck.nodes:
        labels, table, last, even = delays[node.name]
        h = table / node.charge
        rising = [label[0] for label in labels]
        offsets = numpy.array(schedule.offsets[node.name])
        white = numpy.array([item[0] for item in sources[node.name]])
        flicker = numpy.array([item[1] for item in sources[node.name]])
        part_white, part_flicker, area = node_jitter(offsets, h, white, flicker, rising)
        chosen = every_other(offsets.size)
        coarse = sum(node_jitter(offsets[chosen], h[chosen], white[chosen], flicker[chosen], rising)[:2])
        peak = float(numpy.max(numpy.abs(h)))
        if not peak > 0:
            raise JitterError(f"{deck.name}: no kick at node {node.name} moved the probe")
        ends = max(last) / node.charge / peak
        if ends > DECAYED:
            raise JitterError(f"{deck.name}: node {node.name}'s kicks have not decayed within the edges read "
                              f"({ends:.3f} of the peak at the last, {DECAYED} allowed)")
        nodes[node.name] = NodeJitter(node.name, part_white, part_flicker, area, coarse, peak, ends, offsets.size,
                                      even / node.charge / peak)
    return DeckJitter(deck.name, nodes, step_sensitivity(folder, schedule), drift)


def measure_cell(deck, folder, environment, points_scale=1.0, pool=None):
    """Runs a cell's three decks in folder and reduces them; the kick and noise runs go side by side."""
    folder = pathlib.Path(folder)
    deck = dataclasses.replace(deck, pins=all_pins(deck, environment))
    seconds = run(folder, "bias", bias_text(deck, environment))
    schedule = plan(deck, folder, points_scale)
    points = bias_points(deck, folder, schedule)
    if pool is None:
        seconds += run(folder, "kicks", kick_text(deck, environment, schedule))
        seconds += run(folder, "noise", noise_text(deck, environment, points))
    else:
        kicked = pool.submit(run, folder, "kicks", kick_text(deck, environment, schedule))
        seconds += run(folder, "noise", noise_text(deck, environment, points))
        seconds += kicked.result()
    result = reduce(deck, folder, schedule, points)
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
        phase = (time - schedule.crossing[node.name] - FIRST) % PERIOD + FIRST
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
    schedule = plan(deck, folder)
    points = bias_points(deck, folder, schedule)
    sources = {}
    for number, (name, _, _) in enumerate(points):
        node = next(item for item in deck.nodes if item.name == name)
        sources.setdefault(name, []).append(current_noise(read_raw(folder / f"point{number}.raw"), node.devices))
    stop = (deck.warm + SEEDED_PERIODS) * PERIOD
    text = f"""{head(deck, environment, "seeded noise currents")}
{own_supplies()}
{seeded_sources(deck, schedule, sources, stop, seed)}
{deck.body}
.options method=trap chgtol={CHARGE_TOLERANCE:g} {deck.solver}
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
        found = found[found > deck.warm * PERIOD]
        if found.size < SEEDED_PERIODS - 2:
            raise JitterError(f"{found.size} probe edges in {SEEDED_PERIODS} periods")
        phase = numpy.unwrap(numpy.mod(found, PERIOD) * 2 * math.pi / PERIOD) * PERIOD / (2 * math.pi)
        spread.append(float(numpy.std(phase - numpy.polyval(numpy.polyfit(found, phase, 1), found))))
    white = math.sqrt(sum(node.white for node in result.nodes.values()))
    return float(numpy.mean(spread)), white, result, seconds
