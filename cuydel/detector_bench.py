# ------------------------------------------------------------------------------------------------------------
# detector_bench.py   Detector offset deck, KLU first, own solver on failure
# ------------------------------------------------------------------------------------------------------------
"""Runs benches/detector.sp once for a corner and sample, as a command bench of signoff.

The deck runs with KLU (and rshunt, which the extracted detector's floating metal pieces need for KLU's pivots).
A run whose operating point or transient fails with KLU is run again, the same deck on ngspice's own solver,
and the bench prints solver_reruns = 1; a run that fails on both solvers fails the bench. cpu_seconds is the
sum over every attempt, failed ones included.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "detector.sp"

SOLVERS = [("klu", ".options klu rshunt=1e12"), ("own", "")]
FIGURES = ("offset_rise_ps", "offset_fall_ps", "offset_ps", "supply_ma")

# ngspice keeps going through the control section after a failed analysis, so the log is read for these too.
# A singular matrix during gmin stepping is only a warning, and KLU gives it on most samples.
FAILURES = ("simulation(s) aborted", "Timestep too small", "iteration limit reached", "no such vector", "Error:")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANALYSIS = re.compile(rf"^\s*Total analysis time \(seconds\) = ({NUMBER})\s*$", re.M)


class RunFailed(RuntimeError):
    """An attempt whose log does not give every figure."""


def compose(text, header, netlist, vdd, vcc, solver):
    """The bench deck with the corner's models and cells included after its title, and the corner's supplies
    and the solver's options before its .end; a later .param overrides the deck's defaults."""
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ValueError(f"{DECK}: the deck must end with .end")
    tail = [f".param vdd={vdd} vcc={vcc}"] + ([solver] if solver else []) + [".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:-1], *tail]) + "\n"


def figures(log):
    """The deck's figures and its analysis CPU seconds from one ngspice log; RunFailed if any is missing,
    repeated or garbled, or if ngspice reported a failure."""
    for failure in FAILURES:
        if failure in log:
            raise RunFailed(f"ngspice reported '{failure}'")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", log, re.M)
        if len(found) != 1:
            raise RunFailed(f"{name} printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0].strip()):
            raise RunFailed(f"{name} = {found[0].strip()} is not a number")
        values[name] = float(found[0])
    analysis = ANALYSIS.findall(log)
    if not analysis:
        raise RunFailed("no 'Total analysis time' line")
    return values, float(analysis[-1])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def attempt(folder, name, text):
    """One ngspice run in folder; returns (figures or None, the reason it failed, CPU seconds)."""
    (folder / f"{name}.sp").write_text(text)
    before = child_cpu()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    spent = child_cpu() - before
    log = (folder / f"{name}.log").read_text(errors="replace")
    try:
        values, analysis = figures(log)
    except RunFailed as error:
        # a failed run may stop before its rusage line, so its process CPU stands in
        analysis = ANALYSIS.findall(log)
        return None, str(error), float(analysis[-1]) if analysis else spent
    if done.returncode != 0:
        return None, f"ngspice exit status {done.returncode}", analysis
    return values, "", analysis


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vcc = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VCC"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    text = DECK.read_text()

    # signoff takes a printed failure for a failed run, so the rerun is told in solver.log and solver_reruns
    cpu, reruns, values = 0.0, 0, None
    with open(folder / "solver.log", "w") as record:
        for index, (name, solver) in enumerate(SOLVERS):
            deck = f"detector_{name}"
            values, reason, spent = attempt(folder, deck, compose(text, header, netlist, vdd, vcc, solver))
            cpu += spent
            record.write(f"{deck}.sp: {'figures read' if values else 'failed, ' + reason}, {spent:.1f} CPU s\n")
            if values:
                break
            if index + 1 < len(SOLVERS):
                reruns += 1
                following = f"detector_{SOLVERS[index + 1][0]}.sp"
                record.write(f"the same deck again as {following}\n")
    if values is None:
        sys.exit(f"detector bench: the deck failed on every solver at {corner}, see solver.log")

    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"solver_reruns = {reruns}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
