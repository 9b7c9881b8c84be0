# ------------------------------------------------------------------------------------------------------------
# settled.py   Benches started from a saved operating point
# ------------------------------------------------------------------------------------------------------------
"""Runs a plain deck from the corner's saved state, or saves that state.

signoff runs this as a command bench: $SIGNOFF_HEADER holds the corner's models, $SIGNOFF_NETLIST the leaf
cells, and $SIGNOFF_DIR is the run folder. The bench starts where its rows do not look, after the supply ramp
and the settling of the bias and the path. Each corner's state is a nominal run of the bench's settle deck,
saved by wrnodev at a whole clock period and committed as benches/state/BENCH_CORNER.ic. The measuring deck
starts at full supply with every saved node held for its operating point.

A state records a digest of the circuit it was taken from (the settle deck, the files it includes and the
cells' netlist without comments). A state whose digest differs from the present circuit's fails the bench:
`make states` takes them again.
"""

import argparse
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys

from cuydel.loop_deck import FREE

ROOT = pathlib.Path(__file__).resolve().parent.parent
STATES = ROOT / "benches" / "state"
TOTAL = re.compile(r"^\s*Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)", re.M | re.I)

# The operating point clears each held node's row against every node in each of its iterations, about 0.1 s an
# iteration for 1500 held nodes, so the nodes that need no holding are left to it, the same ones the loop decks
# leave free (FREE): the thermal nodes of the HBTs and resistors and the HBTs' substrate node.

# deck, settle deck and the post script that reads the deck's waveforms and log
BENCHES = {
    "standby": ("benches/standby.sp", "benches/standby_settle.sp", "cuydel.standby_post"),
}


class BenchError(RuntimeError):
    """A run that cannot give its figures."""


def included(path, seen=None):
    """The deck and every project file it includes through $ROOT, in order."""
    seen = [] if seen is None else seen
    if path in seen:
        return seen
    seen.append(path)
    for name in INCLUDE.findall(path.read_text()):
        included(ROOT / name, seen)
    return seen


def digest(settle_deck, netlist):
    """Digest of the circuit a state belongs to: the settle deck, its includes and the cells without comments."""
    hashed = hashlib.sha256()
    for path in included(settle_deck):
        hashed.update(path.relative_to(ROOT).as_posix().encode() + b"\0" + path.read_bytes())
    cells = [line for line in netlist.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]
    hashed.update("\n".join(cells).encode())
    return hashed.hexdigest()[:16]


def run_deck(deck, folder, header, netlist, name):
    """Writes deck into folder with the corner's header and cells, runs ngspice there and returns its log."""
    lines = deck.read_text().splitlines()
    params = [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M | re.I)
    # the header's supplies come last, so that they replace the deck's own defaults
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", body, *params, ".end", ""])
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    for sign in ("Timestep too small", "simulation(s) aborted", "Error:", "ERROR"):
        if sign in log_text:
            raise BenchError(f"{name}.sp: '{sign}' in {name}.log")
    if done.returncode != 0:
        raise BenchError(f"{name}.sp: ngspice exited {done.returncode}")
    return log_text


def cpu_seconds(log_text, name):
    found = TOTAL.findall(log_text)
    if not found:
        raise BenchError(f"{name}.log has no 'Total analysis time' line")
    return float(found[-1])


def state_lines(path, expected):
    """The .ic lines of a committed state, after its digest is checked against the present circuit."""
    if not path.exists():
        raise BenchError(f"no saved state {path.relative_to(ROOT)}: run make states")
    text = path.read_text()
    found = re.search(r"^\* circuit digest ([0-9a-f]+)$", text, flags=re.M)
    if found is None:
        raise BenchError(f"{path.relative_to(ROOT)} records no circuit digest")
    if found.group(1) != expected:
        raise BenchError(f"{path.relative_to(ROOT)} was taken from another circuit (digest {found.group(1)}, "
                         f"now {expected}): run make states")
    lines = [line for line in text.splitlines() if line.startswith(".ic v(")]
    if len(lines) < 100:
        raise BenchError(f"{path.relative_to(ROOT)}: {len(lines)} node voltages, too few for a saved state")
    return lines


def measure(bench, folder, header, netlist, corner):
    deck, settle, post = BENCHES[bench]
    lines = state_lines(STATES / f"{bench}_{corner}.ic", digest(ROOT / settle, netlist))
    (folder / "state.ic").write_text("\n".join(lines) + "\n")
    run_deck(ROOT / deck, folder, header, netlist, "run")
    done = subprocess.run([sys.executable, "-m", post], cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{post}: {done.stderr.strip()}")


def save(bench, folder, header, netlist, corner):
    _, settle, _ = BENCHES[bench]
    (folder / "settled.ic").unlink(missing_ok=True)
    log_text = run_deck(ROOT / settle, folder, header, netlist, "settle")
    saved = folder / "settled.ic"
    if not saved.exists():
        raise BenchError("the settle deck wrote no settled.ic")
    lines = [line for line in saved.read_text().splitlines() if line.startswith(".ic v(") and not FREE.match(line)]
    taken = re.search(r"^\* Recorded at simulation time: (\S+)", saved.read_text(), flags=re.M)
    rule = "* " + "-" * 108
    text = [rule, f"* {bench}_{corner}.ic   Saved operating point of the {bench} bench at {corner}", rule,
            f"* Generated by python3 -m cuydel.settled {bench} --save (make states); do not edit.",
            f"* circuit digest {digest(ROOT / settle, netlist)}",
            f"* taken at {taken.group(1) if taken else '?'} s of {settle}", *lines]
    (folder / f"{bench}_{corner}.ic").write_text("\n".join(text) + "\n")
    print(f"state_nodes = {len(lines)}")
    print(f"cpu_seconds = {cpu_seconds(log_text, 'settle'):.1f}")


def collect(folder):
    """Copies every saved state under a signoff sim folder into benches/state."""
    found = sorted(pathlib.Path(folder).rglob("*_*.ic"))
    found = [path for path in found if path.name != "settled.ic" and path.stem.split("_")[0] in BENCHES]
    if not found:
        raise BenchError(f"no saved state under {folder}")
    STATES.mkdir(exist_ok=True)
    for path in found:
        shutil.copyfile(path, STATES / path.name)
        print(f"{path.name} from {path.parent}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", nargs="?", choices=sorted(BENCHES))
    parser.add_argument("--save", action="store_true", help="run the settle deck and save its state")
    parser.add_argument("--collect", metavar="FOLDER", help="copy the states saved under FOLDER to benches/state")
    args = parser.parse_args()
    try:
        if args.collect:
            collect(args.collect)
            return
        if args.bench is None:
            parser.error("a bench is needed")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        (save if args.save else measure)(args.bench, folder, header, netlist, corner)
    except KeyError as error:
        sys.exit(f"settled: {error.args[0]} is not set; signoff runs this as a command bench")
    except (BenchError, OSError) as error:
        sys.exit(f"settled {args.bench or ''}: {error}")


if __name__ == "__main__":
    main()
