# ------------------------------------------------------------------------------------------------------------
# cpu.py   CPU seconds of a deck bench from its ngspice log
# ------------------------------------------------------------------------------------------------------------
"""Prints `cpu_seconds = X` from the run.log that signoff leaves in $SIGNOFF_DIR, the total that `rusage totaltime` prints at the end of the control section."""

import os
import pathlib
import re
import sys

PATTERN = re.compile(r"^\s*Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def seconds(text):
    found = [float(value) for value in PATTERN.findall(text)]
    if not found:
        raise ValueError("no 'Total analysis time' line in the log")
    return found[-1]


def main():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        print(f"cpu_seconds = {seconds(path.read_text(errors='replace')):.1f}")
    except (OSError, ValueError) as error:
        sys.exit(f"cpu: {path}: {error}")


if __name__ == "__main__":
    main()
