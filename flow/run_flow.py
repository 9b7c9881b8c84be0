# ------------------------------------------------------------------------------------------------------------
# run_flow.py   Logic through the stock OpenROAD flow, timed after routing
# ------------------------------------------------------------------------------------------------------------
"""Runs cuydel_logic through ORFS on ihp-sg13g2 and times the routed block in OpenSTA at the kit's slow and fast
Liberty corners with its extracted parasitics; power at typical."""

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "cuydel_logic"
PLATFORM = "ihp-sg13g2"
TIMING_CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
POWER_CORNER = ("typ", "sg13g2_stdcell_typ_1p20V_25C.lib")
TOOLS = ("make", "yosys", "openroad", "sta")

FIGURE = re.compile(r"^(setup_slack|hold_slack) (-?[0-9.]+(?:e[+-]?[0-9]+)?)$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+\S+\s+\S+\s+\S+\s+([0-9.eE+-]+)\s", re.M)


class FlowError(Exception):
    pass


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}\n" + "\n".join(tail))


def metric(path, key):
    try:
        return json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"{path}: no {key} ({error})")


def sta(folder, corner, library, results, environment):
    report = folder / f"sta_{corner}"
    environment = dict(environment, LIBERTY=str(library), NETLIST=str(results / "6_final.v"),
                       SPEF=str(results / "6_final.spef"), SDC=str(FLOW / f"{DESIGN}.sdc"), REPORT=str(report))
    log = folder / f"sta_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], log, environment)
    text = log.read_text(errors="replace")
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    if set(figures) != {"setup_slack", "hold_slack"}:
        raise FlowError(f"{log}: no slack lines")
    if re.search(r"^(Error|Warning)", text, re.M):
        raise FlowError(f"{log}: OpenSTA reported an error or a warning")
    # rst_n alone has no input delay, being a false path; any other finding would leave paths untimed
    findings = pathlib.Path(f"{report}.check").read_text(errors="replace").split()
    if findings != "Warning: There is 1 input port missing set_input_delay. rst_n".split():
        raise FlowError(f"{report}.check: check_setup found more than rst_n without an input delay")

    # the tree's dummy loads drive nothing, so they alone may lack parasitics
    annotation = pathlib.Path(f"{report}.parasitics").read_text(errors="replace")
    counted = re.search(r"^Found (\d+) unannotated drivers", annotation, re.M)
    drivers = re.findall(r"^ (\S+)$", annotation, re.M)
    if not counted or len(drivers) != int(counted.group(1)):
        raise FlowError(f"{report}.parasitics: the annotation report could not be read")
    unannotated = [pin for pin in drivers if not pin.startswith("clkload")]
    if unannotated:
        raise FlowError(f"no parasitics on {len(unannotated)} drivers, {unannotated[0]} the first")
    power = POWER_TOTAL.search(pathlib.Path(f"{report}.power").read_text(errors="replace"))
    if not power:
        raise FlowError(f"{report}.power: no Total line")
    figures["power_w"] = float(power.group(1))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # ---------------------------------------------------------------- tools and kit
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        fail(f"not on PATH: {', '.join(missing)}")
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    libraries = pdk_root / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    for path in [flow_home / "Makefile"] + [libraries / name for name in (*TIMING_CORNERS.values(), POWER_CORNER[1])]:
        if not path.exists():
            fail(f"{path} does not exist (FLOW_HOME {flow_home}, PDK_ROOT {pdk_root})")

    # ---------------------------------------------------------------- flow
    # a stale work folder would let make skip every step, so each run starts empty
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), PDK_ROOT=str(pdk_root))
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "finish"],
            folder / "flow.log", environment)
        for name in ("6_final.v", "6_final.spef", "6_final.odb"):
            if not (results / name).exists():
                raise FlowError(f"the flow left no {name} in {results}")

        # ---------------------------------------------------------------- routing
        drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
        area = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")

        # ---------------------------------------------------------------- sign-off timing
        corners = {corner: sta(folder, corner, libraries / name, results, environment)
                   for corner, name in TIMING_CORNERS.items()}
        typical = sta(folder, POWER_CORNER[0], libraries / POWER_CORNER[1], results, environment)
    except FlowError as error:
        fail(str(error))

    for corner, figures in corners.items():
        print(f"# {corner}: setup {figures['setup_slack']:.3f} ns, hold {figures['hold_slack']:.3f} ns")
    print(f"# typical: setup {typical['setup_slack']:.3f} ns, hold {typical['hold_slack']:.3f} ns")
    print(f"# detailed routing: {drc} DRC errors, {antenna} nets breaking the antenna rule")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {min(figures['setup_slack'] for figures in corners.values()):.3f}")
    print(f"hold_slack_ns = {min(figures['hold_slack'] for figures in corners.values()):.3f}")
    print(f"route_violations = {int(drc) + int(antenna)}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"power_mw = {typical['power_w'] * 1e3:.3f}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
