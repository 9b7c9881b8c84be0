# ------------------------------------------------------------------------------------------------------------
# logic_cases.py   Logic bench cases: the RTL closed around the plant
# ------------------------------------------------------------------------------------------------------------
"""cocotb cases of the logic bench. Each case closes cuydel_logic around model.plant.Plant through
model.harness.Loop, checks what it must, and adds its checks and failures to the JSON file named by
LOGIC_RESULTS, which cuydel.logic_bench reads.
"""

import functools
import json
import os
import pathlib
import traceback

import cocotb
import numpy
from cocotb.triggers import RisingEdge, Timer

from model import harness, plant

FREQUENCY = 2.0e9
STEP = 2.4e-12              # Td / 32 at typical
GUARD_POSITION = 64
BIAS_TIME = 0.2e-6
WAKE_TIME = 60e-9
SIGMA = 0.3e-12
COLD_LIMIT = 600            # updates from power-up to LOCK
RELOCK_LIMIT = 128          # updates from standby exit to LOCK, the specification's relock row
MEAN_BAND = 10e-12          # mean error of the 32 updates after LOCK

# the line of the range budget, Td 55 ps at ff, and a line shorter than one period (Td 35 ps), at 1.6 GHz
DESIGNED_STEP = 55e-12 / 32
SHORT_STEP = 35e-12 / 32
PHASES = 6

RESULTS = pathlib.Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))


# ------------------------------------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------------------------------------

class Case:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failures = []
        self.figures = {}

    def check(self, condition, what):
        self.checks += 1
        if not condition:
            self.failures.append(what)
            cocotb.log.error(f"{self.name}: {what}")
        return bool(condition)

    def save(self):
        results = json.loads(RESULTS.read_text()) if RESULTS.exists() else {}
        results[self.name] = {"checks": self.checks, "failures": self.failures, "figures": self.figures}
        RESULTS.write_text(json.dumps(results, indent=1))


def case(function):
    """A cocotb test that records its checks; an exception is a failure of the case, never a skip."""
    @cocotb.test()
    @functools.wraps(function)
    async def run(dut):
        record = Case(function.__name__)
        try:
            await function(dut, record)
        except Exception:
            record.failures.append("exception: " + traceback.format_exc(limit=4).strip().splitlines()[-1])
            cocotb.log.error(traceback.format_exc())
        record.save()
    return run


# ------------------------------------------------------------------------------------------------------------
# Lines and loops
# ------------------------------------------------------------------------------------------------------------

def line(lock_position, frequency=FREQUENCY, step=STEP, **extra):
    """An ideal line whose rising-edge lock lies at lock_position."""
    period = 1 / frequency
    fixed = (-step * lock_position) % period
    extra = {"sigma": SIGMA, "bias_time": BIAS_TIME, "wake_time": WAKE_TIME, **extra}
    return plant.linear(frequency, step, fixed, source="ideal line", **extra)


class Handover:
    """Checks the codes on every update: thermometer weights, at most 15 units moved, a select moved only
    while its side carries no weight before and after, and never with the weights, bar the update after a
    jump (a load or the search's first boundary)."""

    def __init__(self, record):
        self.record = record
        self.last = None
        self.jumped = False
        self.most_units = 0
        self.select_moves = 0

    def __call__(self, loop, _):
        dut = loop.dut
        codes = [dut.sel_e.value, dut.sel_o.value, dut.wo.value]
        jump = dut.sequence_control.jump.value
        if not all(code.is_resolvable for code in codes):
            self.last = None
            return
        sel_e, sel_o, wo = (int(code) for code in codes)
        check = self.record.check
        check(wo & (wo + 1) == 0, f"update {loop.index}: weights {wo:08x} not a thermometer")
        if self.last is not None and not self.jumped:
            last_e, last_o, last_wo = self.last
            units = bin(wo ^ last_wo).count("1")
            self.most_units = max(self.most_units, units)
            if units > 15:
                check(False, f"update {loop.index}: {units} units moved")
            if sel_e != last_e:
                self.select_moves += 1
                check(last_wo >> 31 & 1 and wo >> 31 & 1, f"update {loop.index}: even select moved under weight")
            if sel_o != last_o:
                self.select_moves += 1
                check(not last_wo & 1 and not wo & 1, f"update {loop.index}: odd select moved under weight")
            if (sel_e, sel_o) != (last_e, last_o) and wo != last_wo:
                check(False, f"update {loop.index}: select and weights moved together")
        self.last = (sel_e, sel_o, wo)
        self.jumped = jump.is_resolvable and int(jump) == 1


class Internal:
    """Internal signals sampled once an update (mid-period): threshold, filter count, steps, request taken."""

    def __init__(self):
        self.rows = []

    def __call__(self, loop, record):
        dut = loop.dut
        value = lambda handle: int(handle.value) if handle.value.is_resolvable else None
        count = dut.filter.count.value
        self.rows.append({
            "index": record.index,
            "threshold": value(dut.sequence_control.threshold),
            "count": count.to_signed() if count.is_resolvable else None,
            "up": value(dut.filter.step_up),
            "down": value(dut.filter.step_down),
            "take": value(dut.host.take),
            "register": value(dut.position),
            "div_rst": value(dut.div_rst),
            "clocked": record.clocked,
        })


async def power_up(dut, parameters, record, seed=1, frequency=None, writes=()):
    """A fresh loop: start, host writes made before the clock runs, reset released."""
    loop = harness.Loop(dut, plant.Plant(parameters, seed=seed), frequency or parameters.frequency)
    handover = Handover(record)
    internal = Internal()
    loop.monitors += [handover, internal]
    dut.rst_n.value = 0
    await loop.start()
    await loop.reset()
    for field, value in writes:
        await loop.write(field, value)
    return loop, handover, internal


def lock_index(loop, after=0):
    """First update at or after `after` whose lock output reads 1."""
    for record in loop.trace[after:]:
        if record.lock == 1:
            return record.index
    return None


def mean_error_after(loop, index, count=32):
    errors = [record.error_s for record in loop.trace[index:index + count]]
    return float(numpy.mean(errors)) if len(errors) == count else float("nan")


async def cold_lock(dut, record, lock_position, **extra):
    """Power-up to LOCK on the designed line; checks lock, its place and the mean error after it."""
    parameters = line(lock_position, **extra)
    loop, handover, internal = await power_up(dut, parameters, record)
    found = await loop.until(lambda r: r.lock == 1, COLD_LIMIT)
    check = record.check
    check(found is not None, f"no lock within {COLD_LIMIT} updates of power-up")
    if found is None:
        return loop, handover, internal, None
    index = loop.trace[-1].index
    await loop.updates(40)
    mean = mean_error_after(loop, index)
    check(abs(mean) <= MEAN_BAND, f"mean error {mean * 1e12:.2f} ps over the 32 updates after lock")
    check(abs(loop.trace[index].position - lock_position) <= 3,
          f"lock at P = {loop.trace[index].position}, lock point {lock_position}")
    check(all(r.oor == 0 for r in loop.trace[index:]), "out-of-range flag on the designed line")
    record.figures.setdefault("lock_us", round((loop.trace[index].time_ns - loop.started_ns) / 1e3, 3))
    return loop, handover, internal, index


# ------------------------------------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------------------------------------

@case
async def cold_start_early(dut, record):
    """The guard boundary samples early: the search meets the rising change first, then its neighbour above."""
    loop, handover, internal, index = await cold_lock(dut, record, 130)
    states = [r.state for r in loop.trace]
    record.check("return" in states, "search did not return from the neighbouring change above")
    clears = sum(1 for a, b in zip(internal.rows, internal.rows[1:]) if b["div_rst"] == 1 and a["div_rst"] == 0)
    record.check(clears == 1, f"{clears} divider clears, one wanted")
    record.check(handover.most_units == 15, f"{handover.most_units} units at most on a search update, 15 wanted")
    loop.stop()


@case
async def cold_start_late(dut, record):
    """The guard boundary samples late: the search passes a falling change before the rising one."""
    loop, handover, internal, index = await cold_lock(dut, record, 222)
    states = [r.state for r in loop.trace]
    record.check("return" not in states, "search went past the rising change with a falling one below it")
    record.check(handover.most_units == 15, f"{handover.most_units} units at most on a search update, 15 wanted")
    loop.stop()


# ------------------------------------------------------------------------------------------------------------
# Tracking
# ------------------------------------------------------------------------------------------------------------

@case
async def carries_both_ways(dut, record):
    """A slow drift walks the lock point across interval boundaries up and back down."""
    loop, handover, internal, index = await cold_lock(dut, record, 250)
    if index is None:
        return
    start = loop.index
    ramp = numpy.concatenate([numpy.linspace(0, -40e-12, 160), numpy.linspace(-40e-12, 80e-12, 440)])
    loop.drift = lambda n: float(ramp[min(max(n - start, 0), ramp.size - 1)])
    await loop.updates(ramp.size + 40)
    positions = [r.position for r in loop.trace[start:]]
    up = sum(1 for a, b in zip(positions, positions[1:]) if b // 32 > a // 32)
    down = sum(1 for a, b in zip(positions, positions[1:]) if b // 32 < a // 32)
    record.check(up >= 1 and down >= 2, f"{up} carries up and {down} down, 1 and 2 wanted")
    worst = max(abs(r.error_s) for r in loop.trace[start:])
    record.check(worst <= 20e-12, f"error reached {worst * 1e12:.1f} ps while tracking the drift")
    record.check(handover.select_moves >= 3, f"{handover.select_moves} select moves")
    record.figures["carries"] = up + down

    # latency: a decision of update j is sampled at the next edge, steps in update j + 1 and reaches the
    # detector in update j + 3, or j + 4 when the step fills a side (select first)
    delays = []
    for row in internal.rows[start:-4]:
        if row["up"] or row["down"]:
            i = row["index"]
            moved = next((k for k in (1, 2, 3) if loop.trace[i + k].position != loop.trace[i + k - 1].position), None)
            delays.append(None if moved is None else moved + 1)
    record.check(delays and all(delay in (3, 4) for delay in delays), f"latencies {sorted(set(delays))}, 3 or 4 wanted")
    record.check(delays.count(3) > delays.count(4), "latency 3 not the usual one")
    record.figures["latency_updates"] = min((d for d in delays if d), default=None)
    loop.stop()


@case
async def standby_relock(dut, record):
    """Standby holds the codes, a line and spine step of 80 ps, and relock at TH_RELOCK from the held P."""
    loop, handover, internal, index = await cold_lock(dut, record, 222)
    if index is None:
        return
    check = record.check
    held = loop.position()
    await loop.standby(True)
    await loop.updates(8)
    check(int(dut.tails_on.value) == 0, "tails still on in standby")
    await loop.updates(50)
    quiet = loop.trace[-40:]
    check(not any(r.clocked for r in quiet), "update clock still running in standby")
    check(all(r.position == held for r in quiet), "codes moved in standby")
    check(all(r.lock == 0 for r in quiet), "lock reads 1 in standby")

    loop.drift = lambda n: 80e-12
    await loop.standby(False)
    check(int(dut.tails_on.value) == 1, "tails not restarted at standby exit with the clock stopped")
    exit_index = loop.index
    found = await loop.until(lambda r: r.lock == 1, RELOCK_LIMIT)
    check(found is not None, f"no relock within {RELOCK_LIMIT} updates of standby exit")
    if found is None:
        return
    relocked = loop.trace[-1].index
    record.figures["relock_updates"] = relocked - exit_index
    rows = [row for row in internal.rows if exit_index <= row["index"] < relocked and row["clocked"]]
    check(rows and all(row["threshold"] == 2 for row in rows), "threshold other than TH_RELOCK before lock")
    await loop.updates(40)
    after = [row for row in internal.rows if row["index"] > relocked + 1]
    check(after and after[0]["threshold"] == 4, "TH_TRACK not in force after the first reversal")
    mean = mean_error_after(loop, relocked)
    check(abs(mean) <= MEAN_BAND, f"mean error {mean * 1e12:.2f} ps over the 32 updates after relock")
    loop.stop()


@case
async def loss_of_lock(dut, record):
    """A 100 ps step outruns the locked loop: LOL after RUN_LOL steps one way, then relock."""
    loop, handover, internal, index = await cold_lock(dut, record, 222)
    if index is None:
        return
    check = record.check
    start = loop.index
    loop.drift = lambda n: 100e-12 if n >= start else 0.0
    lost = await loop.until(lambda r: r.lock == 0, 200)
    check(lost is not None, "lock held through a 100 ps step")
    regained = await loop.until(lambda r: r.lock == 1, 400)
    check(regained is not None, "no relock after loss of lock")
    check(await loop.read("lol") == 1, "loss-of-lock flag not set")
    check(await loop.read("oor") == 0, "out-of-range flag set")
    await loop.updates(40)
    check(abs(loop.trace[-1].error_s) <= 10e-12, f"error {loop.trace[-1].error_s * 1e12:.1f} ps after relock")
    loop.stop()


@case
async def threshold_change_mid_count(dut, record):
    """A count made under TH_TRACK 15 must not carry into TH_TRACK 4: four fresh votes before a step."""
    loop, handover, internal, index = await cold_lock(dut, record, 222)
    if index is None:
        return
    check = record.check
    await loop.write("th_track", 15)
    await loop.updates(20)
    start = loop.index
    loop.drift = lambda n: 30e-12 if n >= start else 0.0
    found = await loop.until(lambda r: internal.rows[-1]["count"] is not None and internal.rows[-1]["count"] <= -3, 40)
    check(found is not None, "count never reached -3 under threshold 15")
    await loop.write("th_track", 4)
    await loop.updates(30)
    rows = internal.rows[start:]
    change = next((i for i, (a, b) in enumerate(zip(rows, rows[1:]), 1)
                   if a["threshold"] == 15 and b["threshold"] == 4), None)
    check(change is not None, "threshold 4 never came into force")
    if change is None:
        return
    stale = rows[change - 1]["count"]
    record.figures["stale_count"] = stale
    check(stale is not None and stale <= -4, f"count {stale} at the change, a stale count of -4 or less wanted")
    steps = [i for i in range(change, len(rows)) if rows[i]["up"] or rows[i]["down"]]
    check(steps and steps[0] - change >= 4, f"first step {steps[0] - change if steps else None} updates after the change, 4 wanted")
    check(steps and rows[steps[0]]["down"] == 1, "first step after the change went the wrong way")

    # fields held within their ranges, never wrapped
    for field, value, kept in [("guard", 7, 3), ("preset", 600, 479), ("th_track", 2, 4), ("th_relock", 1, 2),
                               ("th_track", 16, 15)]:
        await loop.write(field, value)
        check(await loop.read(field) == kept, f"{field} written {value} reads {await loop.read(field)}, {kept} wanted")
        check(await loop.read("clamped") == 1, f"{field} written {value}: no clamp flag")
        await loop.write("clear", 1)
    check(await loop.read("clamped") == 0, "clamp flag not cleared")
    loop.stop()


# ------------------------------------------------------------------------------------------------------------
# Registers and clocks
# ------------------------------------------------------------------------------------------------------------

@case
async def registers_clock_stopped(dut, record):
    """With clk_upd stopped, LOCK reads 0, writes merge and go over as one request when the clock returns;
    writes in standby take effect at wake."""
    loop, handover, internal, index = await cold_lock(dut, record, 222)
    if index is None:
        return
    check = record.check
    check(await loop.read("lock") == 1, "LOCK reads 0 while locked")
    check(await loop.read("alive") == 1, "alive reads 0 with the clock running")
    loop.stopped = True
    await loop.updates(60)
    check(int(dut.lock.value) == 1, "lock pin dropped with the clock stopped")
    check(await loop.read("alive") == 0, "alive reads 1 with the clock stopped")
    check(await loop.read("lock") == 0, "LOCK reads 1 with the clock stopped")

    for field, value in [("th_relock", 3), ("wake_wait", 12), ("run_lol", 6)]:
        await loop.write(field, value)
    check(await loop.read("pending") == 1, "writes not pending with the clock stopped")
    await loop.updates(10)
    check(int(dut.host.run_lol.value) == 8, "a write reached the update side with its clock stopped")
    stopped_at = len(internal.rows)
    loop.stopped = False
    await loop.updates(30)
    takes = sum(1 for row in internal.rows[stopped_at:] if row["take"] == 1 and row["clocked"])
    check(takes == 1, f"{takes} requests taken after the clock returned, one wanted")
    in_force = (int(dut.host.threshold_relock.value), int(dut.host.wake_wait.value), int(dut.host.run_lol.value))
    check(in_force == (3, 12, 6), f"values in force {in_force}, (3, 12, 6) wanted")
    check(await loop.read("pending") == 0, "request still pending with the clock running")
    check(await loop.read("lock") == 1, "LOCK does not read 1 again")

    # a write in standby
    await loop.standby(True)
    await loop.updates(30)
    await loop.write("wake_wait", 20)
    check(await loop.read("pending") == 1, "write in standby not pending")
    await loop.standby(False)
    await loop.updates(60)
    check(int(dut.host.wake_wait.value) == 20, "write made in standby not in force after wake")
    wake = [r for r in loop.trace[-60:] if r.state == "wake"]
    check(len(wake) >= 20, f"{len(wake)} wake updates, 20 written")
    loop.stop()


@case
async def torn_read(dut, record):
    """P read through the host while the loop dithers across 255 and 256: every value read was held."""
    loop, handover, internal, index = await cold_lock(dut, record, 255.5, sigma=2e-12)
    if index is None:
        return
    reads = []
    for _ in range(150):
        reads.append(await loop.read("position"))
    held = {row["register"] for row in internal.rows[index:]}
    crossings = sum(1 for a, b in zip(internal.rows[index:], internal.rows[index + 1:])
                    if a["register"] is not None and b["register"] is not None
                    and (a["register"] < 256) != (b["register"] < 256))
    record.check(crossings >= 4, f"{crossings} crossings of 255/256 while reading, 4 wanted")
    torn = [value for value in reads if value not in held]
    record.check(not torn, f"values never held were read: {sorted(set(torn))[:5]}")
    record.figures["reads"] = len(reads)
    loop.stop()


@case
async def bias_late(dut, record):
    """bias_ready 3 us late with the divider already running: no edge reaches the logic before it."""
    parameters = line(222, bias_time=3e-6)
    loop, handover, internal = await power_up(dut, parameters, record)
    loop.chatter = True
    edges = []
    ready = []

    async def watch_gate():
        while True:
            await RisingEdge(dut.clocks.clk_gated)
            edges.append(loop.index)

    async def watch_ready():
        await RisingEdge(dut.bias_ready)
        ready.append(loop.index)

    tasks = [cocotb.start_soon(watch_gate()), cocotb.start_soon(watch_ready())]
    late_updates = round(parameters.bias_time * FREQUENCY / 16) + 20
    await loop.until(lambda r: bool(ready), late_updates)
    found = await loop.until(lambda r: r.lock == 1, COLD_LIMIT)
    check = record.check
    check(ready, "bias_ready never rose")
    check(any(r.clocked for r in loop.trace[:50]), "divider did not run before bias_ready")
    if ready:
        early = [e for e in edges if e < ready[0] + 2]
        check(not early, f"{len(early)} gated edges before bias_ready and two clean updates")
        before = loop.trace[:ready[0]]
        check(all(r.state == "bias" for r in before), "sequencer left the bias wait before bias_ready")
        check(all(r.position == GUARD_POSITION for r in before), "codes moved before bias_ready")
        clears = [row["index"] for row in internal.rows if row["div_rst"] == 1]
        check(clears and clears[0] >= ready[0] + 125, "divider cleared before the bias wait was over")
    check(found is not None, "no lock after a late bias")
    for task in tasks:
        task.cancel()
    loop.stop()


@case
async def load_before_clock(dut, record):
    """P written and loaded before the clock runs: no search, tracking from it at TH_RELOCK."""
    parameters = line(222)
    loop, handover, internal = await power_up(dut, parameters, record, writes=[("preset", 210), ("load", 1)])
    check = record.check
    check(await loop.read("pending") == 1, "load not pending before the clock runs")
    found = await loop.until(lambda r: r.lock == 1, 400)
    check(found is not None, "no lock after the load")
    states = {r.state for r in loop.trace}
    check("search" not in states, "searched despite a loaded position")
    tracking = [r for r in loop.trace if r.state == "track"]
    check(tracking and tracking[0].position == 210, "tracking did not start from the loaded position")
    rows = [row for row in internal.rows if row["clocked"] and row["index"] >= tracking[0].index] if tracking else []
    check(rows and rows[1]["threshold"] == 2, "loaded start not at TH_RELOCK")
    if found is not None:
        check(abs(loop.trace[-1].position - 222) <= 3, f"lock at P = {loop.trace[-1].position}, lock point 222")
    loop.stop()


@case
async def standby_in_search(dut, record):
    """Standby during the search restarts cold: bias wait and divider clear again, then lock."""
    parameters = line(222)
    loop, handover, internal = await power_up(dut, parameters, record)
    check = record.check
    found = await loop.until(lambda r: r.state == "search", 400)
    check(found is not None, "search never started")
    await loop.updates(10)
    await loop.standby(True)
    await loop.updates(20)
    check(loop.trace[-1].state == "cold", f"state {loop.trace[-1].state} in standby during search")
    check(int(dut.tails_on.value) == 0, "tails still on")
    await loop.standby(False)
    exit_index = loop.index
    found = await loop.until(lambda r: r.lock == 1, COLD_LIMIT)
    check(found is not None, "no lock after the cold restart")
    after = loop.trace[exit_index:]
    biased = [r for r in after if r.state == "bias" and r.clocked]
    check(len(biased) == 125, f"{len(biased)} bias-wait updates after the restart, 125 wanted")
    clears = sum(1 for a, b in zip(internal.rows, internal.rows[1:]) if b["div_rst"] == 1 and a["div_rst"] == 0)
    check(clears == 2, f"{clears} divider clears, two wanted")
    loop.stop()


@case
async def standby_in_bias_wait(dut, record):
    """Standby halfway through the bias wait restarts it whole after the wake."""
    parameters = line(222)
    loop, handover, internal = await power_up(dut, parameters, record)
    check = record.check
    found = await loop.until(lambda r: r.state == "bias" and r.clocked, 200)
    check(found is not None, "bias wait never clocked")
    await loop.updates(60)
    await loop.standby(True)
    await loop.updates(20)
    check(loop.trace[-1].state == "cold", f"state {loop.trace[-1].state} in standby during the bias wait")
    check(int(dut.tails_on.value) == 0, "tails still on")
    await loop.standby(False)
    exit_index = loop.index
    found = await loop.until(lambda r: r.lock == 1, COLD_LIMIT)
    check(found is not None, "no lock after the cold restart")
    biased = [r for r in loop.trace[exit_index:] if r.state == "bias" and r.clocked]
    record.figures["bias_wait_updates"] = len(biased)
    check(len(biased) == 125, f"{len(biased)} bias-wait updates after the restart, 125 wanted")
    loop.stop()


# ------------------------------------------------------------------------------------------------------------
# Range
# ------------------------------------------------------------------------------------------------------------

async def search_once(dut, record, frequency, step, phase, seed):
    """Cold start with a line of the given step and the lock point placed by phase (0..1) across a period."""
    period_units = 1 / frequency / step
    lock_position = GUARD_POSITION + 8 + phase * period_units
    parameters = line(lock_position % 480, frequency=frequency, step=step)
    loop, handover, internal = await power_up(dut, parameters, record, seed=seed, writes=[("bias_wait", 8)])
    await loop.until(lambda r: r.state in ("track", "hold"), 400)
    await loop.until(lambda r: r.lock == 1, 200)
    await loop.updates(20)
    flagged = loop.trace[-1].oor == 1
    locked = any(r.lock == 1 for r in loop.trace)
    loop.stop()
    return flagged, locked, lock_position % 480


@case
async def short_line(dut, record):
    """Lines shorter than one period flag at every phase: 525 ps at 1.6 GHz (625 ps period) and 470 ps at
    2.0 GHz. The line of the range budget (825 ps, Td 55 ps) at 1.6 GHz and the typical line (Td 77 ps) at
    2.0 GHz flag at none and lock."""
    short = []
    designed = []
    runs = [(1.6e9, SHORT_STEP, DESIGNED_STEP), (2.0e9, 470e-12 / 480, STEP)]
    for frequency, short_step, designed_step in runs:
        for number in range(PHASES):
            phase = number / PHASES
            ghz = frequency / 1e9
            flagged, _, where = await search_once(dut, record, frequency, short_step, phase, seed=10 + number)
            record.check(flagged, f"short line at {ghz:g} GHz, lock point {where:.0f}: not flagged")
            short.append(flagged)
            flagged, locked, where = await search_once(dut, record, frequency, designed_step, phase, seed=20 + number)
            record.check(not flagged, f"designed line at {ghz:g} GHz, lock point {where:.0f}: flagged")
            record.check(locked, f"designed line at {ghz:g} GHz, lock point {where:.0f}: no lock")
            designed.append(flagged)
    record.figures["short_flagged"] = f"{sum(short)} of {len(short)}"
    record.figures["designed_flagged"] = f"{sum(designed)} of {len(designed)}"
    record.figures["short_line_flagged"] = int(all(short) and not any(designed))


@case
async def cold_lock_budget(dut, record):
    """Cold lock at 1.6 GHz and TH_TRACK 4 with the default bias wait, on the line of the range budget (the
    longest search) at eight phases: LOCK within 4 us of bias_ready and the next 32 updates within 10 ps."""
    frequency = 1.6e9
    worst = 0.0
    for number in range(8):
        lock_position = (GUARD_POSITION + 8 + number / 8 / frequency / DESIGNED_STEP) % 480
        parameters = line(lock_position, frequency=frequency, step=DESIGNED_STEP, bias_time=30e-9)
        loop, handover, internal = await power_up(dut, parameters, record, seed=30 + number)
        found = await loop.until(lambda r: r.lock == 1, 500)
        where = f"lock point {lock_position:.0f}"
        record.check(found is not None, f"{where}: no lock within 500 updates")
        if found is not None:
            index = loop.trace[-1].index
            ready = next(r.index for r in loop.trace if r.clocked)
            microseconds = (loop.trace[index].time_ns - loop.trace[ready].time_ns) / 1e3
            worst = max(worst, microseconds)
            record.check(microseconds <= 4.0, f"{where}: lock {microseconds:.2f} us after bias_ready")
            await loop.updates(40)
            mean = mean_error_after(loop, index)
            record.check(abs(mean) <= MEAN_BAND, f"{where}: mean error {mean * 1e12:.2f} ps after lock")
        loop.stop()
    record.figures["cold_lock_us_max"] = round(worst, 3)


# ------------------------------------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------------------------------------

OUTPUTS = ["host_rdata", "lock", "oor", "sel_e", "sel_o", "wo", "position", "state", "div_rst", "tails_on"]


@case
async def reset_outputs(dut, record):
    """No output bit unknown once reset has been asserted: clocks stopped, released, running, every read."""
    unknown = set()

    def sample(when):
        for name in OUTPUTS:
            value = getattr(dut, name).value
            for bit, level in enumerate(reversed(str(value))):
                if level not in "01":
                    unknown.add(f"{name}[{bit}]")
        record.checks += 1

    loop = harness.Loop(dut, plant.Plant(line(222)), FREQUENCY)
    dut.rst_n.value = 1
    await loop.start()
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    sample("in reset, no clock")
    await Timer(100, unit="ns")
    sample("in reset, no clock")
    dut.rst_n.value = 1
    await Timer(100, unit="ns")
    sample("released, no clock")
    for address in range(16):
        dut.host_address.value = address
        await Timer(30, unit="ns")
        sample(f"read {address}")
    for _ in range(250):
        await loop.updates(1)
        sample("running")
    record.figures["reset_unknown_outputs"] = len(unknown)
    if unknown:
        record.failures.append(f"unknown after reset: {sorted(unknown)[:8]}")
    loop.stop()
