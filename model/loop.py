# ------------------------------------------------------------------------------------------------------------
# loop.py   Closed-loop model runs: the RTL around the plant
# ------------------------------------------------------------------------------------------------------------
"""Runs cases of the closed loop, with the RTL under cocotb and Icarus as the controller.

A job is a parameter set at one frequency and a list of cases; model/scenarios.py runs them in one
simulation, one after another, each from a fresh power-up, and writes one trace a case. Traces are dicts of
per-update lists (index, time_ns, position, error_s, lock, state) and the marks that the case set.
"""

import json
import os
import pathlib

import numpy

from model.plant import Parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "cuydel_logic"
# the d_cosim wrapper of the transistor loop is not part of the logic
WRAPPERS = {"cuydel_loop.sv"}
STEP = 80e-12


class LoopError(RuntimeError):
    """A simulation of the loop that failed or gave no trace."""


def sources():
    found = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name not in WRAPPERS)
    if not found:
        raise LoopError("no RTL sources in rtl/")
    return found


def save_parameters(parameters, path):
    fields = {name: getattr(parameters, name) for name in Parameters.__dataclass_fields__}
    fields["delay"] = [float(value) for value in parameters.delay]
    pathlib.Path(path).write_text(json.dumps(fields, indent=1))


def load_parameters(path):
    fields = json.loads(pathlib.Path(path).read_text())
    fields["delay"] = numpy.asarray(fields["delay"], float)
    return Parameters(**fields)


def lock_drift(parameters, place):
    """Constant drift s that puts the lock point at position place: e(place) + t_os = 0."""
    p = parameters
    return -float(wrap(p.fixed + p.delay[place] - p.reference + p.offset, p.period))


def matching_drift(parameters, place, error):
    """Constant drift s that gives the plant error (at the sampler's inputs) at position place."""
    p = parameters
    return float(wrap(error - (p.fixed + p.delay[place] - p.reference), p.period))


def wrap(value, period):
    return period / 2 - numpy.mod(period / 2 - numpy.asarray(value, float), period)


def simulate(folder, parameters, cases, seed=1):
    """Runs the cases in one Icarus simulation under cocotb; returns one trace a case."""
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    save_parameters(parameters, folder / "parameters.json")
    results = folder / "traces.json"
    results.unlink(missing_ok=True)
    (folder / "job.json").write_text(json.dumps({"parameters": str(folder / "parameters.json"), "cases": cases,
                                                 "seed": seed, "results": str(results)}, indent=1))
    runner = get_runner("icarus")
    build = folder.parent / "icarus"
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                 log_file=build / "build.log")
    # Trusting Icarus's inertial writes lets the host clock run in cocotb's GPI layer rather than in Python,
    # a tenth of the run's CPU; the traces were the same to the bit.
    environment = {"CUYDEL_MODEL_JOB": str(folder / "job.json"), "COCOTB_TRUST_INERTIAL_WRITES": "1",
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    try:
        runner.test(hdl_toplevel=TOP, test_module="model.scenarios", build_dir=build, test_dir=folder,
                    extra_env=environment, log_file=folder / "simulation.log", results_xml=str(folder / "results.xml"))
    except SystemExit as error:
        raise LoopError(f"the loop simulation failed: see {folder / 'simulation.log'}") from error
    if not results.exists():
        raise LoopError(f"the loop simulation wrote no traces: see {folder / 'simulation.log'}")
    traces = json.loads(results.read_text())
    if len(traces) != len(cases):
        raise LoopError(f"{len(traces)} traces for {len(cases)} cases")
    return traces


def step_trace(parameters, preset, updates, folder, drift=0.0, seed=1):
    """The model's per-update error after loading preset P with the codes of the RTL, for the loop bench.

    The loop's drift is held at drift (s) and the logic starts tracking from preset as after a phase step; the
    trace starts at the first update with the preset's codes in force. matching_drift gives the drift that
    starts the model at the transistor run's first error. Returns (error_s, position, lock) arrays of updates
    entries; error_s is at the sampler's inputs, so the error at the pins is error_s - parameters.skew.
    """
    case = {"kind": "step", "place": int(preset), "drift": float(drift), "updates": int(updates)}
    trace = simulate(folder, parameters, [case], seed)[0]
    start = trace["marks"]["loaded"]
    errors = numpy.asarray(trace["error_s"], float)[start:start + updates]
    if errors.size < updates:
        raise LoopError(f"only {errors.size} updates after the preset was loaded")
    return (errors, numpy.asarray(trace["position"][start:start + updates]),
            numpy.asarray(trace["lock"][start:start + updates]))
