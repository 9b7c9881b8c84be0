# ------------------------------------------------------------------------------------------------------------
# cpu_table.py   CPU seconds of every bench run of a sign-off
# ------------------------------------------------------------------------------------------------------------
"""Prints each bench's CPU minutes by corner from the logs that a sign-off run leaves, and their sum.

A command bench prints `cpu_seconds = N`; a plain deck ends with ngspice's `rusage time`, whose "Total analysis
time (seconds) = N" is the CPU time of all its analyses. A run whose log holds neither (a run that timed out or
aborted) is listed by name. Only a folder that is not a sign-off run makes the script exit non-zero, because the
sign-off itself judges the runs.
"""

import argparse
import collections
import pathlib
import re
import sys

PATTERNS = (re.compile(r"^\s*cpu_seconds\s*=\s*([0-9.eE+-]+)\s*$", re.M),
            re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.M))
LOGS = ("command.log", "run.log")


def runs(folder):
    """{(bench, run): cpu seconds or None} for every bench run under folder/spec."""
    found = {}
    for log in sorted((folder / "spec").rglob("*.log")):
        if log.name not in LOGS:
            continue
        parts = log.parent.relative_to(folder / "spec").parts
        text = log.read_text(errors="replace")
        values = next((found_values for pattern in PATTERNS if (found_values := pattern.findall(text))), [])
        found[(parts[0], "/".join(parts[1:]))] = float(values[-1]) if values else None
    return found


def table(found):
    """Lines of bench, runs, CPU minutes; and the names of runs without a figure."""
    by_bench = collections.defaultdict(list)
    missing = []
    for (bench, run), seconds in found.items():
        if seconds is None:
            missing.append(f"{bench}/{run}")
        else:
            by_bench[bench].append(seconds)
    lines = [f"{'bench':<12} {'runs':>5} {'CPU min':>9} {'longest':>9}"]
    for bench, values in sorted(by_bench.items()):
        lines.append(f"{bench:<12} {len(values):>5} {sum(values) / 60:>9.1f} {max(values) / 60:>9.1f}")
    total = sum(sum(values) for values in by_bench.values())
    lines.append(f"{'total':<12} {sum(map(len, by_bench.values())):>5} {total / 60:>9.1f}")
    return lines, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="a sign-off run folder, e.g. build/signoff/cuydel")
    arguments = parser.parse_args()
    if not (arguments.folder / "spec").is_dir():
        sys.exit(f"cpu_table: {arguments.folder}/spec is not a folder")
    lines, missing = table(runs(arguments.folder))
    print("\n".join(lines))
    if missing:
        print("runs that printed no CPU time (timed out or aborted): " + ", ".join(missing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
