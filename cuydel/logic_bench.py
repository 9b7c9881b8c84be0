# ------------------------------------------------------------------------------------------------------------
# logic_bench.py   Logic bench: the RTL around the plant in cocotb and Icarus
# ------------------------------------------------------------------------------------------------------------
"""Runs the logic bench's cases (tb/logic_cases.py) on cuydel_logic in Icarus under cocotb and prints
failures, cases, short_line_flagged, reset_unknown_outputs and cpu_seconds as `name = value`.

A case that fails, or raises, is counted and listed. The bench exits non-zero only when the simulation could
not run or a case left no result.
"""

import argparse
import json
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["position_map.sv", "code_stage.sv", "vote_filter.sv", "clock_gate.sv", "clock_control.sv",
           "sequencer.sv", "registers.sv", "cuydel_logic.sv"]
TOP = "cuydel_logic"
MODULE = "logic_cases"
CASES = ["cold_start_early", "cold_start_late", "carries_both_ways", "standby_relock", "loss_of_lock",
         "threshold_change_mid_count", "registers_clock_stopped", "torn_read", "bias_late", "load_before_clock",
         "standby_in_search", "standby_in_bias_wait", "short_line", "cold_lock_budget", "reset_outputs"]


def summarise(results, cases):
    """Figures from the cases' results; a case with no result is a failure of its own."""
    missing = [name for name in cases if name not in results]
    failures = sum(len(results[name]["failures"]) for name in cases if name in results) + len(missing)
    short = results.get("short_line", {}).get("figures", {}).get("short_line_flagged", 0)
    reset = results.get("reset_outputs", {})
    unknown = reset.get("figures", {}).get("reset_unknown_outputs")
    return {
        "failures": failures,
        "cases": len(cases) - len(missing),
        "short_line_flagged": int(short == 1 and "short_line" in results and not results["short_line"]["failures"]),
        "reset_unknown_outputs": unknown,
        "missing": missing,
    }


def run(folder, cases):
    from cocotb_tools.runner import get_runner

    results = folder / "logic_results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel=TOP,
                 build_dir=folder / "sim", always=True, timescale=("1ps", "1ps"),
                 log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(ROOT / "tb")):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"LOGIC_RESULTS": str(results)}
    runner.test(test_module=MODULE, hdl_toplevel=TOP, testcase=cases, build_dir=folder / "sim",
                test_dir=folder, seed=1, extra_env=environment, results_xml=str(folder / "results.xml"),
                log_file=folder / "sim.log")
    return json.loads(results.read_text()) if results.exists() else {}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = arguments.case or CASES
    try:
        results = run(folder, cases)
    except Exception as error:
        sys.exit(f"logic bench: the simulation did not run ({error}); see {folder}/sim.log")
    figures = summarise(results, cases)
    for name in cases:
        for failure in results.get(name, {}).get("failures", []):
            print(f"# FAIL {name}: {failure}")
        for key, value in results.get(name, {}).get("figures", {}).items():
            print(f"# {name}: {key} = {value}")
    for name in figures["missing"]:
        print(f"# FAIL {name}: no result")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"failures = {figures['failures']}")
    print(f"cases = {figures['cases']}")
    print(f"short_line_flagged = {figures['short_line_flagged']}")
    if figures["reset_unknown_outputs"] is not None:
        print(f"reset_unknown_outputs = {figures['reset_unknown_outputs']}")
    print(f"cpu_seconds = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    if figures["missing"]:
        sys.exit(f"logic bench: no result from {', '.join(figures['missing'])}")


if __name__ == "__main__":
    main()
