# ------------------------------------------------------------------------------------------------------------
# harness.py   The RTL's loop closed around the phase-domain plant
# ------------------------------------------------------------------------------------------------------------
"""Runs cuydel_logic under cocotb and Icarus with model.plant.Plant as its line, detector, divider and bias.

The plant answers each update's decision for the codes that the RTL drives (sel_e, sel_o, wo), decoded back
to the position in force; the RTL's own position register is never read for it. The divider gives clk_upd at
the input frequency over 16 while the tails are on and the bias is up, and stretches one low phase by two
input cycles when div_rst rises, as DIV16's one-shot clear does. bias_ready follows tails_on after the
plant's bias_time on the first power-up and after its wake_time from standby.
"""

import dataclasses

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from model.plant import POSITIONS

HOST_PERIOD_PS = 25_000

# register map: address, low bit, width
FIELDS = {
    "load":      (0, 0, 1),
    "clear":     (0, 1, 1),
    "guard":     (1, 0, 2),
    "preset":    (2, 0, 9),
    "th_track":  (3, 0, 4),
    "th_relock": (4, 0, 4),
    "run_lol":   (5, 0, 4),
    "wake_wait": (6, 0, 8),
    "bias_wait": (7, 0, 8),
    "lock":      (8, 0, 1),
    "oor":       (8, 1, 1),
    "lol":       (8, 2, 1),
    "alive":     (8, 3, 1),
    "clamped":   (8, 4, 1),
    "pending":   (8, 5, 1),
    "state":     (8, 8, 4),
    "position":  (9, 0, 9),
}

STATES = ["bias", "clear", "search", "return", "backoff", "track", "standby", "wake", "hold", "cold"]


def decode(sel_e, sel_o, wo):
    """Position in force from the codes: each tap weighted by the units it carries."""
    units = bin(wo).count("1")
    position = 2 * sel_e * (32 - units) + (2 * sel_o + 1) * units
    return min(max(position, 0), POSITIONS - 1)


@dataclasses.dataclass
class Record:
    """One update period: the position in force (-1 while a code is unknown), the plant's error at the pins
    for it in seconds, the lock and oor outputs (-1 when unknown), the sequencer state by name, and whether
    clk_upd gave an edge in it."""
    index: int
    time_ns: float
    position: int
    error_s: float
    lock: int
    oor: int
    state: str
    clocked: bool


class Loop:
    """The RTL top `dut` (cuydel_logic) closed around `plant` (model.plant.Plant) at input `frequency` (Hz).

        loop = Loop(dut, plant, frequency)
        await loop.start()                  # host clock, bias and divider; inputs low, bias down
        await loop.reset()                  # rst_n pulse
        loop.drift = lambda n: 80e-12       # s[n] in seconds, a step or a drift, by update index
        await loop.updates(200)             # 200 update periods
        await loop.until(lambda record: record.lock == 1, 128)
        await loop.standby(True)            # asynchronous pin
        await loop.write("th_track", 6)     # host port, one field (FIELDS)
        value = await loop.read("position") # host port, None if unknown
        loop.trace                          # one Record an update period
        loop.stop()                         # before another Loop starts on the same dut

    Set loop.stopped to stop clk_upd as a stopped input clock would, and loop.chatter to let the divider run
    on tails_on alone, before bias_ready, as an under-biased divider might. Each callable in loop.monitors is
    called as monitor(loop, record) once an update period, with the codes of that update on the outputs.
    """

    def __init__(self, dut, plant, frequency):
        self.dut = dut
        self.plant = plant
        self.frequency = frequency
        self.drift = lambda index: 0.0
        self.trace = []
        self.index = 0
        self.stopped = False
        self.chatter = False
        self.monitors = []
        self._half_ps = round(8e12 / frequency)
        self._clear_ps = round(2e12 / frequency)
        self._tasks = []
        self.started_ns = 0.0

    # ------------------------------------------------------------------------------------------------------
    # Start and reset
    # ------------------------------------------------------------------------------------------------------

    async def start(self):
        """Power-up: inputs low, bias down, then the host clock, the divider and the bias run."""
        dut = self.dut
        dut.clk_upd.value = 0
        dut.dec.value = 0
        dut.bias_ready.value = 0
        dut.standby.value = 0
        dut.host_write.value = 0
        dut.host_address.value = 0
        dut.host_wdata.value = 0
        self._tasks = [
            cocotb.start_soon(Clock(dut.host_clk, HOST_PERIOD_PS, unit="ps").start()),
            cocotb.start_soon(self._bias()),
            cocotb.start_soon(self._divider()),
        ]
        await Timer(1, unit="ps")
        self.started_ns = get_sim_time("ns")

    async def reset(self):
        """rst_n low for two host cycles, then released between host edges."""
        self.dut.rst_n.value = 0
        await Timer(2 * HOST_PERIOD_PS, unit="ps")
        await FallingEdge(self.dut.host_clk)
        self.dut.rst_n.value = 1

    def stop(self):
        for task in self._tasks:
            task.cancel()
        self._tasks = []

    # ------------------------------------------------------------------------------------------------------
    # Bias and divider
    # ------------------------------------------------------------------------------------------------------

    def _tails(self):
        value = self.dut.tails_on.value
        return value.is_resolvable and int(value) == 1

    async def _bias(self):
        dut = self.dut
        cold = True
        while True:
            if self._tails():
                delay = self.plant.parameters.bias_time if cold else self.plant.parameters.wake_time
                fired = await First(Timer(max(round(delay * 1e12), 1), unit="ps"), FallingEdge(dut.tails_on))
                if isinstance(fired, Timer):
                    dut.bias_ready.value = 1
                    cold = False
                    await FallingEdge(dut.tails_on)
                dut.bias_ready.value = 0
            else:
                await RisingEdge(dut.tails_on)

    def _running(self):
        if self.stopped or not self._tails():
            return False
        return self.chatter or int(self.dut.bias_ready.value) == 1

    async def _divider(self):
        """One update period a pass: rising edge, codes settle, decision for the next edge."""
        dut = self.dut
        cleared = int(dut.div_rst.value) if dut.div_rst.value.is_resolvable else 0
        while True:
            clocked = self._running()
            if clocked:
                dut.clk_upd.value = 1
            await Timer(self._half_ps, unit="ps")
            dut.clk_upd.value = 0
            await Timer(1, unit="ps")

            # decision for the codes now in force
            position = self.position()
            drift = self.drift(self.index)
            if clocked and position is not None:
                dut.dec.value = self.plant.decide(position, drift)
            lock = dut.lock.value
            oor = dut.oor.value
            state = dut.state.value
            record = Record(
                index=self.index,
                time_ns=get_sim_time("ns"),
                position=-1 if position is None else position,
                error_s=float("nan") if position is None else self.plant.error(position, drift),
                lock=int(lock) if lock.is_resolvable else -1,
                oor=int(oor) if oor.is_resolvable else -1,
                state=STATES[int(state)] if state.is_resolvable and int(state) < len(STATES) else "unknown",
                clocked=clocked,
            )
            self.trace.append(record)
            for monitor in self.monitors:
                monitor(self, record)
            self.index += 1
            await Timer(self._half_ps - 1, unit="ps")

            # DIV16's one-shot turns a rising div_rst into a two-cycle clear of the low phase
            value = dut.div_rst.value
            now = int(value) if value.is_resolvable else 0
            if now and not cleared:
                await Timer(self._clear_ps, unit="ps")
            cleared = now

    def position(self):
        """Position in force, decoded from the codes on the RTL's outputs; None while any code is unknown."""
        codes = [self.dut.sel_e.value, self.dut.sel_o.value, self.dut.wo.value]
        if not all(code.is_resolvable for code in codes):
            return None
        return decode(*(int(code) for code in codes))

    # ------------------------------------------------------------------------------------------------------
    # Updates and standby
    # ------------------------------------------------------------------------------------------------------

    async def updates(self, count):
        """Run `count` update periods; the divider drives dec before each clk_upd edge."""
        target = self.index + count
        while self.index < target:
            await Timer(self._half_ps, unit="ps")

    async def until(self, condition, limit):
        """Run update periods until condition(record) holds for the last one, or `limit` of them; the count."""
        start = self.index
        while self.index - start < limit:
            await self.updates(1)
            if self.trace and condition(self.trace[-1]):
                return self.index - start
        return None

    async def standby(self, on):
        """Drive the standby pin; it is asynchronous, so no edge is awaited."""
        self.dut.standby.value = int(bool(on))
        await Timer(1, unit="ps")

    # ------------------------------------------------------------------------------------------------------
    # Host port
    # ------------------------------------------------------------------------------------------------------

    async def write(self, field, value):
        """Write one field through the host port, one host cycle."""
        address, low, width = FIELDS[field]
        dut = self.dut
        await FallingEdge(dut.host_clk)
        dut.host_address.value = address
        dut.host_wdata.value = (int(value) << low) & 0xFFFF if address == 0 else int(value) & 0xFFFF
        dut.host_write.value = 1
        await FallingEdge(dut.host_clk)
        dut.host_write.value = 0

    async def read(self, field):
        """Read one field through the host port; None if any of its bits is unknown."""
        address, low, width = FIELDS[field]
        dut = self.dut
        await FallingEdge(dut.host_clk)
        dut.host_address.value = address
        await FallingEdge(dut.host_clk)
        value = dut.host_rdata.value
        if not value.is_resolvable:
            return None
        return (int(value) >> low) & ((1 << width) - 1)
