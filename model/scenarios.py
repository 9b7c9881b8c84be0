# ------------------------------------------------------------------------------------------------------------
# scenarios.py   Cocotb cases of the closed-loop model
# ------------------------------------------------------------------------------------------------------------
"""The cases that model/loop.py asks for, run on the RTL by model/harness.py around model.plant.

Each case starts from a fresh power-up and reset, so cold lock pays the bias time and the logic's bias wait.
The other cases shorten the logic's bias wait to one update and load a preset position, which skips the
search: they start where a stored calibration would.
"""

import collections
import json
import math
import os
import pathlib

import cocotb
from cocotb.handle import Force, Release
from cocotb.simtime import get_sim_time

from model.harness import Loop, decode
from model.loop import STEP, load_parameters
from model.plant import Plant

SETTLE = 64
STANDBY_UPDATES = 16
RELOCK_LIMIT = 480
LOCK_LIMIT = 1200
TAIL = 96
BANDWIDTH_SETTLE = 48
DRIFT_LIMIT = 10e-12
DRIFT_WINDOW = 32
DRIFT_TAIL = 16


class ModelLoop(Loop):
    """The harness's loop with the codes read as integers.

    The harness checks every bit of the 32-bit weight code for X before decoding it, which took 40% of a
    bandwidth case. int() of a code with an X or Z bit raises ValueError, so None comes back exactly when the
    harness would return it.
    """

    def position(self):
        try:
            return decode(int(self.dut.sel_e.value), int(self.dut.sel_o.value), int(self.dut.wo.value))
        except ValueError:
            return None


async def preset(loop, case):
    """Preset P loaded after a one-update bias wait; the index of the first update with its codes in force."""
    await loop.write("bias_wait", 1)
    await loop.write("preset", case["place"])
    await loop.write("load", 1)
    found = await loop.until(lambda record: record.position == case["place"] and record.state == "track", LOCK_LIMIT)
    if found is None:
        raise RuntimeError(f"preset {case['place']} never came into force")
    return loop.index - 1


async def cold(loop, case):
    loop.drift = lambda index: case["drift"]
    await loop.until(lambda record: record.lock == 1, LOCK_LIMIT)
    await loop.updates(TAIL)
    return {}


async def relock(loop, case):
    """Locked at place, then standby, an 80 ps step in the loop's delay, and the wake."""
    loop.drift = lambda index: case["drift"]
    await preset(loop, case)
    await loop.until(lambda record: record.lock == 1, LOCK_LIMIT)
    await loop.updates(SETTLE)
    await loop.standby(True)
    entry_index = loop.index
    await loop.updates(STANDBY_UPDATES)
    loop.drift = lambda index: case["drift"] + case["step"]
    exit_index, exit_ns = loop.index, get_sim_time("ns")
    await loop.standby(False)
    await loop.until(lambda record: record.lock == 0, RELOCK_LIMIT)
    await loop.until(lambda record: record.lock == 1, RELOCK_LIMIT)
    await loop.updates(TAIL)
    return {"exit": exit_index, "exit_ns": exit_ns, "entry": entry_index}


async def ramp(loop, base, rate, updates):
    """Drift up at rate (s an update) for updates, back down as long, then DRIFT_TAIL updates held.

    Returns the largest mean error at the pins over DRIFT_WINDOW updates, whether LOCK fell, and the drift left
    in force. The ramp stops where that mean first leaves DRIFT_LIMIT, and the drift is held there. The mean is
    taken, as in the lock rows, because at ss the code's limit cycle alone spans 10 ps where a step is large.
    """
    start = loop.index

    def drift(index):
        count = index - start
        return base + rate * (count if count <= updates else max(2 * updates - count, 0))

    loop.drift = drift
    skew = loop.plant.parameters.skew
    recent = collections.deque(maxlen=DRIFT_WINDOW)
    for record in loop.trace[-DRIFT_WINDOW:]:
        recent.append(record.error_s - skew)
    peak, dropped = 0.0, False
    while loop.index - start < 2 * updates + DRIFT_TAIL:
        await loop.updates(1)
        record = loop.trace[-1]
        recent.append(record.error_s - skew)
        error = abs(sum(recent) / len(recent))
        peak = max(peak, error if math.isfinite(error) else math.inf)
        dropped = dropped or record.lock != 1
        if peak > DRIFT_LIMIT:
            held = drift(record.index)
            loop.drift = lambda index: held
            return peak, dropped, held
    return peak, dropped, base


async def drift(loop, case):
    """Ramps up and back at rates bisected between zero and case["high"] (s an update), locked between them."""
    base = case["drift"]
    loop.drift = lambda index: base
    await preset(loop, case)
    await loop.until(lambda record: record.lock == 1, LOCK_LIMIT)
    await loop.updates(SETTLE)
    low, high = 0.0, case["high"]
    tried = []
    for _ in range(case["tries"]):
        rate = 0.5 * (low + high)
        peak, dropped, base = await ramp(loop, base, rate, case["updates"])
        tried.append([rate, peak, dropped])
        if peak > DRIFT_LIMIT:
            high = rate
        else:
            low = rate
        await loop.until(lambda record: record.lock == 1, RELOCK_LIMIT)
        await loop.updates(SETTLE)
    return {"tried": tried}


async def bandwidth(loop, case):
    """Sinusoidal drift segments at one tracking threshold, each amplitude and ratio after the other.

    With force set, the logic's tracking threshold is forced past its register, which refuses values below 4.
    """
    loop.drift = lambda index: case["drift"]
    if case.get("force"):
        loop.dut.threshold_track.value = Force(case["threshold"])
    else:
        await loop.write("th_track", case["threshold"])
    await preset(loop, case)
    await loop.until(lambda record: record.lock == 1, LOCK_LIMIT)
    await loop.updates(SETTLE)
    segments = []
    for amplitude, ratio, length in case["segments"]:
        start = loop.index

        def drift(index, start=start, amplitude=amplitude, ratio=ratio):
            return case["drift"] + amplitude * math.sin(2 * math.pi * ratio * (index - start))

        loop.drift = drift
        await loop.updates(BANDWIDTH_SETTLE + length)
        segments.append([start, amplitude, ratio, length])
    if case.get("force"):
        loop.dut.threshold_track.value = Release()
    return {"segments": segments}


async def step(loop, case):
    loop.drift = lambda index: case["drift"]
    loaded = await preset(loop, case)
    await loop.updates(case["updates"])
    return {"loaded": loaded}


KINDS = {"cold": cold, "relock": relock, "bandwidth": bandwidth, "step": step, "drift": drift}


@cocotb.test()
async def run_cases(dut):
    job = json.loads(pathlib.Path(os.environ["CUYDEL_MODEL_JOB"]).read_text())
    parameters = load_parameters(job["parameters"])
    traces = []
    loop = None
    for number, case in enumerate(job["cases"]):
        if loop is not None:
            loop.stop()
        dut.rst_n.value = 0
        loop = ModelLoop(dut, Plant(parameters, seed=job["seed"] + number), parameters.frequency)
        await loop.start()
        await loop.reset()
        released_ns = get_sim_time("ns")
        released = loop.index
        marks = await KINDS[case["kind"]](loop, case)
        marks.update(released=released, released_ns=released_ns)
        trace = {name: [getattr(record, name) for record in loop.trace]
                 for name in ("index", "time_ns", "position", "error_s", "lock", "state")}
        trace["marks"] = marks
        trace["case"] = case
        traces.append(trace)
    loop.stop()
    pathlib.Path(job["results"]).write_text(json.dumps(traces))
