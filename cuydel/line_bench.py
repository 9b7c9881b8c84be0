# ------------------------------------------------------------------------------------------------------------
# line_bench.py   Line delay against position, decks run side by side
# ------------------------------------------------------------------------------------------------------------
"""Runs the forward path through a plan of positions at one corner and prints range, fine step and ratio.

signoff runs this as a command bench: $SIGNOFF_HEADER holds the corner's models, $SIGNOFF_NETLIST the leaf
cells, and $SIGNOFF_DIR is the run folder. A plan is a list of decks, each a run of positions that starts at
its first position after a warm-up; the decks run in parallel. A position's delay is that of its last output
edge, and counts only if the edge before it agrees within SETTLED; otherwise the position fails and the bench
says so. A position reached by a jump is a lead-in: it is held to let the jump settle and is not measured.
Steps are taken between neighbouring positions of one deck only.
"""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import subprocess
import sys

import numpy

from common import line_codes, measure, position
from cuydel.line_post import SETTLED, absolute, figures, output_residues, position_residues, read_taps, tap_delays, windows

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOUNDARIES = list(range(32, position.POSITIONS, 32))
EDGE_RISE = 100e-12

# The ends plan gives the range row at ff, where the path settles within 8 periods. It keeps a 5 ps step,
# because a 10 ps step lengthens the whole path by about 0.1%.
ENDS_WARM = 10
ENDS_STEP = 5e-12


def coverage():
    """CI's positions at ss as three decks: intervals 0 and 1 whole, every boundary +-2 and P = 446..479. Each
    boundary group starts from a lead-in at b - 3, and every jump is forward: a jump back by a few cells would
    put two output edges within half a period."""
    first = list(range(0, 67))
    middle = [p for b in BOUNDARIES if 96 <= b <= 288 for p in range(b - 3, b + 3)]
    last = [p for b in BOUNDARIES if 320 <= b <= 416 for p in range(b - 3, b + 3)] + list(range(445, position.POSITIONS))
    return [first, middle, last]


def ends():
    return [[0], [position.POSITIONS - 1]]


def sweep(decks=4):
    """Every position, in decks that overlap by one position so that every step lies inside a deck."""
    size = -(-position.POSITIONS // decks)
    return [list(range(max(0, size * i - 1), min(position.POSITIONS, size * (i + 1)))) for i in range(decks)]


PLANS = {"coverage": coverage, "ends": ends, "sweep": sweep}


# A jump of 27 units at once stalled the output near zero for about 100 ps at ss, 2.0 GHz, and gave it an extra
# edge at a 5 ps time step. A jump is walked instead, at most STRIDE units a step and WALK periods apart, which
# stays inside the 15-unit moves that the handover bench checks at every phase of the clock.
STRIDE = 9
WALK = 2


class Timing:
    """Hold lengths in periods: warm-up before the first position, a fine step, a step that moves a select, and
    the lead-in after a jump."""

    def __init__(self, warm, hold, select_hold, lead, late=1):
        self.warm, self.hold, self.select_hold, self.lead, self.late = warm, hold, select_hold, lead, late

    def holds(self, positions):
        holds = [(positions[0], self.warm + self.hold)]
        for old, new in zip(positions, positions[1:]):
            if abs(new - old) > 1:
                steps = -(-abs(new - old) // STRIDE)
                holds += [(old + (new - old) * n // steps, WALK) for n in range(1, steps)]
                holds.append((new, self.lead))
            else:
                holds.append((new, self.select_hold if line_codes.moves_select(old, new) else self.hold))
        return holds

    @staticmethod
    def measured(positions):
        """False for a lead-in. A deck's first position counts only at an end of the line, where the range needs
        it; elsewhere it is the lead-in of its group."""
        return [positions[0] in (0, position.POSITIONS - 1)] + [abs(new - old) <= 1 for old, new in zip(positions, positions[1:])]


def code_sources(holds, late, period):
    events, _ = line_codes.timeline(holds, late)
    lines = []
    for name, changes in events.items():
        level = changes[0][1]
        points = ["0", "{vdd}" if level else "0"]
        for at, new in changes[1:]:
            start = at * period
            points += [f"{start:.6e}", "{vdd}" if level else "0", f"{start + EDGE_RISE:.6e}", "{vdd}" if new else "0"]
            level = new
        lines.append(f"Vcode_{name:<6} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"Rcode_{name:<6} {name}_src {name} 1k")
    return "\n".join(lines)


def deck(header, netlist, vdd, vcc, frequency, holds, late, step, probes=(), extra=""):
    period = 1 / frequency
    stop = sum(periods for _, periods in holds) * period
    vectors = " ".join(["v(ckinp)-v(ckinn)", "v(outp)-v(outn)", *probes])
    after = (holds[0][1] - 3) * period
    taps = "\n".join(f"let tap{k} = v(t{k}p)-v(t{k}n)\nmeas tran tap_edge{k} when tap{k}=0 rise=1 td={after:.6e}" for k in range(16))
    return f"""Cuydel line deck
.include {header}
.include {netlist}
.include {ROOT}/cells/top/coarse_line.sp
.include {ROOT}/cells/top/mux8.sp
.param period={period:.6e}

* codes: the 1 kohm resistors stand for the output resistance of the logic's standard cells
{code_sources(holds, late, period)}

.include {ROOT}/benches/forward_path.inc
{extra}
.param vdd={vdd} vcc={vcc}
.options klu

.control
tran 2p {stop:.6e} 0 {step:.3e}
wrdata line.txt {vectors}
let clock = v(ckinp)-v(ckinn)
meas tran clock_edge when clock=0 rise=1 td={after:.6e}
{taps}
rusage time
.endc
.end
"""


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, required=True, help="clock frequency, Hz")
    parser.add_argument("--plan", choices=sorted(PLANS), default="coverage")
    parser.add_argument("--ends-at", nargs="*", default=[], help="corners that run the ends plan alone")
    parser.add_argument("--jobs", type=int, default=4, help="decks run at once")
    parser.add_argument("--warm", type=int, default=24)
    parser.add_argument("--hold", type=int, default=4)
    parser.add_argument("--select-hold", type=int, default=10)
    parser.add_argument("--lead", type=int, default=10, help="periods held at a lead-in")
    parser.add_argument("--step", type=float, default=10e-12, help="largest time step, s")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vcc = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VCC"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if corner in arguments.ends_at:
        plan, timing, step = ends(), Timing(ENDS_WARM, arguments.hold, arguments.select_hold, arguments.lead), ENDS_STEP
    else:
        plan, timing, step = PLANS[arguments.plan](), Timing(arguments.warm, arguments.hold, arguments.select_hold, arguments.lead), arguments.step
    decks = [timing.holds(positions) for positions in plan]

    names = [f"line_{index}" for index in range(len(decks))]
    with concurrent.futures.ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        codes = list(pool.map(lambda item: simulate(folder / item[0], item[0], deck(header, netlist, vdd, vcc, arguments.frequency, item[1], timing.late, step)),
                              zip(names, decks)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, code in zip(names, codes):
        if code:
            sys.exit(f"ngspice failed on {name}.sp at corner {corner}: see {name}/{name}.log")

    found, taps = [], []
    for name, holds in zip(names, decks):
        time, columns = measure.read_table(folder / name / "line.txt", ["in", "out"])
        edges, residues = output_residues(time, columns["in"], columns["out"], arguments.frequency, (timing.warm - 1) / arguments.frequency)
        found.append(position_residues(edges, residues, holds, arguments.frequency, Timing.measured([place for place, _ in holds])))
        taps.append(tap_delays(*read_taps((folder / name / f"{name}.log").read_text(errors="replace")), arguments.frequency))
    found = absolute(found, taps, arguments.frequency)
    span, largest, mean, unsettled, delay = figures(found)
    with open(folder / "delay.txt", "w") as table:
        table.write("# P  delay ps\n")
        for place in sorted(delay):
            table.write(f"{place} {delay[place] * 1e12:.4f}\n")

    covered = len(delay)
    print(f"positions = {covered}")
    print(f"unsettled_positions = {len(unsettled)}")
    if unsettled:
        print(f"line bench: positions not settled within {SETTLED * 1e12:g} ps: {unsettled}", file=sys.stderr)
    print(f"range_ps = {abs(span) * 1e12:.3f}")
    print(f"fine_step_mean_ps = {abs(mean) * 1e12:.4f}")
    if largest is not None and not unsettled:
        print(f"fine_step_max_ps = {largest * 1e12:.4f}")
        print(f"step_ratio = {largest / abs(mean):.4f}")
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(f"line bench: {error}")
