# ------------------------------------------------------------------------------------------------------------
# loop_deck.py   Closed-loop deck: the IP, its spine and the logic
# ------------------------------------------------------------------------------------------------------------
"""Deck text, logic build and waveform reading shared by the transistor loop and the behavioural loop."""

import os
import pathlib
import re
import subprocess
import sys

from common import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENTS = ["coarse_line", "mux8", "div16", "spine", "cuydel"]

# d_cosim ports in declaration order, most significant bit first
LOGIC_IN = ["clk_upd", "rst_n", "dec", "bias_ready"]
STATUS = ["cycle", "lock", "oor", *(f"sel_e{i}" for i in (2, 1, 0)), *(f"sel_o{i}" for i in (2, 1, 0)),
          *(f"p{i}" for i in range(8, -1, -1)), "div_rst", "tails_on"]
WEIGHTS = [f"wo{i}" for i in range(31, -1, -1)]
OUTPUTS = STATUS + WEIGHTS
CONTROLS = [name for name in OUTPUTS if name.startswith(("sel", "wo", "div_rst", "tails_on"))]
PINS = ["sel_e0", "sel_e1", "sel_e2", "sel_o0", "sel_o1", "sel_o2", *(f"wo{i}" for i in range(32))]
BIASWAIT = 2          # the wrapper's bias wait, enough for its preset load to arrive first
START_UPDATES = 2 + BIASWAIT + 3   # gate, bias wait and divider clear before tracking from the preset

FREQUENCY = 2.0e9
RAMP = "2n"           # supply ramp
COLUMNS = ["ref", "ret", "clk_upd", "lock", "icc", "idd", "even", "odd", "ready", *(f"p{i}" for i in range(9)),
           "div_rst", "cycle"]


def compile_logic(folder, **parameters):
    """Icarus build of the loop's logic for d_cosim, with this run's parameters."""
    parameters = {"biaswait": BIASWAIT} | parameters
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    overrides = [f"-Pcuydel_loop.{name.upper()}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "cuydel_loop", "-o", str(folder / "loop.vvp"), *overrides, *sources],
                   check=True, stdout=subprocess.DEVNULL)


def logic_block(vdd_level="{vdd}"):
    """The logic in d_cosim behind its bridges, driving the control pins through cell output resistance."""
    inputs = " ".join(LOGIC_IN)
    digital_in = " ".join(f"d_{name}" for name in LOGIC_IN)
    status = " ".join(f"d_{name}" for name in STATUS)
    weights = " ".join(f"d_{name}" for name in WEIGHTS)
    drivers = "\n".join(f"Rlogic_{name} {name} {name}_pin 1k" for name in CONTROLS)
    return f"""Ain        [{inputs}] [{digital_in}] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p)
Alogic     [{digital_in}] [{status} {weights}] logic
.model logic d_cosim(simulation="ivlng" sim_args=["./loop.vvp"] delay=100p)
Aout       [{status} {weights}] [{' '.join(OUTPUTS)}] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd_level} t_rise=100p t_fall=100p input_load=1e-15)
* standard-cell output resistance
{drivers}
"""


def fixed_codes(levels):
    """Control pins held at a position's levels through the same cell output resistance."""
    levels = levels | {"tails_on": 1, "div_rst": 0}
    lines = [f"Rlogic_{name} {'vdd' if levels[name] else '0'} {name}_pin 1k" for name in PINS + ["tails_on", "div_rst"]]
    lines += [f"Vstatus_{name} {name} 0 0" for name in STATUS if name not in CONTROLS]
    return "\n".join(lines) + "\n"


# The operating point clears each held node's row against every node in each of its iterations, so the nodes
# that need no holding are left to it, here and in the standby bench (cuydel/settled.py): the thermal nodes of
# the HBTs and resistors (t, dt: 0 V with self-heating off) and the HBTs' substrate node (s1), half of the IP's
# saved nodes. With noopiter as well, the hold deck's point took 67 against 260 s at tt and 17 against 9 s at
# ff, with the same edges to 0.001 ps (doc/failures.md 1.21).
FREE = re.compile(r"^\.ic v\(\S+\.(t|dt|s1)\) = ")


def keep_state(source, target):
    """Copies the node voltages of the IP, the spine and their pins from a state saved by wrnodev.

    The supplies, the reset and the logic's side differ between decks and are left to their own sources, and the
    nodes that FREE names to the operating point.
    """
    pins = {"ckinp", "ckinn", "ckretp", "ckretn", "ckoutp", "ckoutn", "srcp", "srcn", "bias_ready", "clk_upd",
            "dec", "tails_on_pin", "div_rst_pin", *(f"{name}_pin" for name in PINS)}
    kept = []
    for line in pathlib.Path(source).read_text().splitlines():
        if line.startswith(".ic v("):
            node = line[len(".ic v("):line.index(")")]
            if (node.startswith(("xdut.", "xspine.")) or node in pins) and not FREE.match(line):
                kept.append(line)
    if len(kept) < 100:
        raise measure.MeasureError(f"{source}: {len(kept)} node voltages of the IP, too few for a saved state")
    pathlib.Path(target).write_text("\n".join(kept) + "\n")


def supplies(state):
    """Supply sources: a ramp from zero, or full supplies under a saved state."""
    if state is not None:
        return """* Supplies start at full value, because every node of the IP is held at a saved state for the operating
* point; uic would leave the devices' internal nodes at zero. The spine stand-in and the clock source have
* their own supplies, outside the power figure.
Vvcc       vcc     0  {vcc}
Vvdd       vdd     0  {vdd}
Vspine     vcc_sp  0  {vcc}
Vclock     vclk    0  {vcc}
"""
    return f"""* supplies ramp up from zero, because the dividers' latches and the bandgap have no reliable DC operating
* point at full supply; the spine stand-in and the clock source have their own, outside the power figure
Vvcc       vcc     0  pwl(0 0 {RAMP} {{vcc}})
Vvdd       vdd     0  pwl(0 0 {RAMP} {{vdd}})
Vspine     vcc_sp  0  pwl(0 0 {RAMP} {{vcc}})
Vclock     vclk    0  pwl(0 0 {RAMP} {{vcc}})
"""


# KLU solves the loop deck's matrix about 15% faster than ngspice's own sparse solver, on the same time points
# and iterations (a 2 ns run at ff from a saved state: 23.9 against 28.3 s of transient). With .ic lines KLU
# asks for a diagonal element on every node, which rshunt gives: 1e12 ohm to ground, 1 pA at 1 V.
SOLVER = "klu rshunt=1e12"


def deck(folder, header, netlist, vdd, vcc, stop_ns, reset_ns, codes=None, frequency=FREQUENCY, state=None,
         save=None, step_ps=5, stop_on_cycle=False):
    """The closed-loop deck; with codes (a dict of pin levels) the logic is replaced by fixed levels.

    With state (a file of .ic lines in folder, keep_state) the run starts at full supply from an operating point
    with those nodes held, and with save the node voltages at the end are written to that file in folder. A
    saved state must end on a whole reference period, so that the clock source of the next deck starts in phase
    with it. step_ps is the largest time step: at 10 ps the path reads about 5 ps early against 5 ps
    (doc/failures.md 1.10). With stop_on_cycle the run ends where the wrapper's monitor has seen one whole limit
    cycle after LOCK, or at stop_ns.

    ngspice runs in folder, and every file it reads or writes there goes by a relative, lower-case name, because
    wrnodev lowercases the name it is given. minbreak is the value ngspice takes without XSPICE devices: with them
    it merges a breakpoint with a time point only within 1e-10 of the maximum step, less than ten units in the
    last place of the time from 238 ns on, and a bridge's edge due a rounding error after a time point then asked
    for a step of 5e-22 s, which no solve of the deck survives (doc/failures.md 1.15).
    """
    period = 1 / frequency
    includes = "\n".join(f".include {ROOT}/cells/top/{name}.sp" for name in PARENTS)
    pins = " ".join(f"{name}_pin" for name in PINS)
    control = fixed_codes(codes) if codes is not None else logic_block()
    initial = f".include {local_name(folder, state)}\n" if state is not None else ""
    write_state = f"wrnodev {local_name(folder, save)}\n" if save is not None else ""
    stop = "stop when v(cycle) > 0.5\n" if stop_on_cycle else ""
    return f"""* Cuydel closed loop
.include {header}
.include {netlist}
{includes}
.param vdd={vdd} vcc={vcc}

{supplies(state)}
* reference clock from the PLL: CML levels below its own supply, behind 50 ohm, 30 ps edges
Vckp       vclk    srcp  pulse(0 0.3 0 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
Vckn       vclk    srcn  pulse(0.3 0 0 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
Rsrcp      srcp    ckinp  50
Rsrcn      srcn    ckinn  50

* IP and spine stand-in
Xdut       vcc vdd 0 ckinp ckinn ckretp ckretn ckoutp ckoutn tails_on_pin bias_ready div_rst_pin clk_upd dec
+          {pins} cuydel
Xspine     vcc_sp 0 ckoutp ckoutn ckretp ckretn spine

* logic: reset, then tracking from the preset
Vrst       rst_n   0  pwl(0 0 {reset_ns:.6g}n 0 {reset_ns + 0.1:.6g}n {{vdd}})
{control}
{initial}.options {"noopiter " if state is not None else ""}method=trap reltol=1e-3 minbreak={step_ps * 5e-5:g}p {SOLVER}
.tran 2p {stop_ns:.6g}n 0 {step_ps}p
.control
save v(ckinp) v(ckinn) v(ckretp) v(ckretn) v(clk_upd) v(lock) i(vvcc) i(vvdd) v(xdut.evenp) v(xdut.evenn) v(xdut.oddp) v(xdut.oddn) v(bias_ready) {' '.join(f'v(p{i})' for i in range(9))} v(div_rst_pin) v(cycle)
{stop}run
{write_state}wrdata wave.txt v(ckinp)-v(ckinn) v(ckretp)-v(ckretn) v(clk_upd) v(lock) i(vvcc) i(vvdd) v(xdut.evenp)-v(xdut.evenn) v(xdut.oddp)-v(xdut.oddn) v(bias_ready) {' '.join(f'v(p{i})' for i in range(9))} v(div_rst_pin) v(cycle)
.endc
.end
"""


def local_name(folder, path):
    """A file's name relative to the run folder, which ngspice runs in; it must lie there and be lower case."""
    path = pathlib.Path(path)
    if path.parent.resolve() != pathlib.Path(folder).resolve():
        raise ValueError(f"{path} is not in the run folder {folder}")
    if path.name != path.name.lower():
        raise ValueError(f"{path.name}: ngspice lowercases the names it writes, so the name must be lower case")
    return path.name


def first_priority():
    """Puts the calling process back at nice 0 where CI has lowered the sign-off's priority."""
    # only a privileged user may raise a priority, and elsewhere the deck runs at the sign-off's own
    try:
        os.setpriority(os.PRIO_PROCESS, 0, 0)
    except OSError:
        pass


def simulate(folder, name, text, columns=COLUMNS, urgent=False):
    """Runs one deck in folder; exits naming the deck and the corner when ngspice fails. An urgent deck runs
    ahead of the other benches' decks, where the user may raise its priority."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / "wave.txt").unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              preexec_fn=first_priority if urgent else None)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if (done.returncode != 0 or not (folder / "wave.txt").exists() or "Timestep too small" in log_text
            or "simulation(s) aborted" in log_text):
        sys.exit(f"ngspice failed on {path} at corner {os.environ.get('SIGNOFF_CORNER', '?')}: see {name}.log")
    try:
        return measure.read_table(folder / "wave.txt", columns)
    except measure.MeasureError as error:
        sys.exit(f"{path} at corner {os.environ.get('SIGNOFF_CORNER', '?')}: {error}")


def edges(time, columns, frequency):
    """Reference and returned rising edges at the pins, and each returned edge's wrapped error."""
    reference = measure.crossings(time, columns["ref"])
    returned = measure.crossings(time, columns["ret"])
    return reference, returned, measure.phase_errors(reference, returned, 1 / frequency)
