# =============================================================================
# harness.py               cocotb drivers and monitors around the plant
# =============================================================================
import sys
from pathlib import Path

from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.plant import Plant, PlantError  # noqa: E402,F401

REF_PERIOD_PS = 2500
OUTPUTS = ["ring_en", "start", "div_rst", "band", "n_sel", "pw", "inj_en",
           "cp_en", "cp_hi", "locked", "preset", "mon_en", "swap", "cmp_clk",
           "code"]

# sequencer modes as STATUS reports them
RESET, BIAS, SEARCH, TRACK, LOCKED, FAIL = range(6)
MODE_NAMES = ["RESET", "BIAS", "SEARCH", "TRACK", "LOCKED", "FAIL"]

# register map
CTRL, BAND, STATUS, COUNT, MON = range(5)
N_SEL = {8: 0b00, 10: 0b01, 12: 0b10}


# one reference clock and one plant loop at a time, across the benches of a case
_clock = None
_plant_task = None
SYNC_CYCLES = 3             # register block behind its reset synchroniser


def level(handle):
    """Integer value of a signal, or None while any bit is x or z."""
    text = str(handle.value).strip().lower()
    if not text or any(bit not in "01" for bit in text):
        return None
    return int(text, 2)


class Bench:
    """Reference clock, plant loop, register bus and a per-cycle record."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.modes = []
        self.locks = []
        self.losses = []
        self.windows = []           # (cycle, long, count, timeout)
        self.handovers = []         # (cycle, phase, frequency error, wide-low run)
        self.wides = []             # the plant's wide flag at each edge
        self.errors = []
        self.watch = None
        self.task = None

    # -------------------------------------------------------------------------
    @classmethod
    async def start(cls, dut, plant, n=12, reset_cycles=4):
        """Clock, reset, the plant loop, and N written once the registers are
        out of reset. A loop left from an earlier start is stopped."""
        global _clock, _plant_task
        bench = cls(dut, plant)
        dut.rst_n.value = 0
        dut.div_clk.value = 0
        dut.wide.value = 0
        dut.cmp_out.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        if _clock is None or _clock.done():
            _clock = Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=False)
        if _plant_task is not None and not _plant_task.done():
            _plant_task.cancel()
        for _ in range(reset_cycles):
            await RisingEdge(dut.ref_clk)
        bench.task = _plant_task = start_soon(bench.run())
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        # the registers leave reset through their synchroniser
        for _ in range(SYNC_CYCLES):
            await FallingEdge(dut.ref_clk)
        if n != 12:
            await bench.write(CTRL, bench.ctrl_value(n=n))
        return bench

    # -------------------------------------------------------------------------
    async def run(self):
        """Once a reference edge: read the logic, advance the plant, and play
        its events until the next edge."""
        dut = self.dut
        pending = []
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            now = get_sim_time("ps")
            self.record()
            values = {name: level(getattr(dut, name)) for name in OUTPUTS}
            if level(dut.rst_n) == 1:
                try:
                    events = self.plant.advance(values)
                except PlantError as error:
                    self.errors.append(f"cycle {self.cycle}: {error}")
                    events = []
                for offset, signal, value in events:
                    pending.append((now + max(1, round(offset * 1e12)), signal, value))
                pending.sort(key=lambda event: event[0])
                self.wides.append(self.plant.wide)
                self.check_handover()
            self.cycle += 1
            if self.watch and self.watch[0](self):
                self.watch[1].set()

            next_edge = now + REF_PERIOD_PS
            while pending and pending[0][0] < next_edge:
                time, signal, value = pending.pop(0)
                current = get_sim_time("ps")
                await Timer(max(1, time - current), unit="ps")
                getattr(dut, signal).value = value
            # an event on the next edge itself is played just after it
            pending = [(max(time, next_edge + 1), signal, value)
                       for time, signal, value in pending]

    def record(self):
        dut = self.dut
        self.modes.append(level(dut.u_sequencer.mode))
        self.locks.append(level(dut.u_lock.lock))
        self.losses.append(level(dut.u_registers.loss))
        if level(dut.u_counter.done) == 1:
            self.windows.append((self.cycle, level(dut.u_sequencer.count_long),
                                 level(dut.u_counter.count),
                                 level(dut.u_counter.timeout)))

    def check_handover(self):
        """Phase and frequency error of the model where TRACK hands over."""
        if len(self.modes) < 2 or not (self.modes[-2] == TRACK and self.modes[-1] == LOCKED):
            return
        plant = self.plant
        p = plant.params()
        phase = float(plant.state.phase)
        error = plant.frequency() / p.fout - 1
        run = 0
        for wide in reversed(self.wides[:-1]):
            if wide:
                break
            run += 1
        self.handovers.append((self.cycle, phase, error, run))

    # -------------------------------------------------------------------------
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Wait until condition(bench) holds at a reference edge, at most
        limit cycles. Returns whether it held."""
        if condition(self):
            return True
        event = Event()
        self.watch = (condition, event)
        timer = Timer(limit * REF_PERIOD_PS, unit="ps")
        await First(event.wait(), timer)
        self.watch = None
        # the event is set in the read-only phase, which takes no writes
        await Timer(1, unit="ps")
        return event.is_set()

    def mode(self):
        return self.modes[-1] if self.modes else None

    def entered(self, mode):
        return mode in self.modes

    # -------------------------------------------------------------------------
    def ctrl_value(self, n=12, enable=1, override=0, monitor=0):
        return enable | (N_SEL[n] << 1) | (override << 5) | (monitor << 6)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await Timer(1, unit="ps")
        await ReadOnly()
        value = level(dut.reg_rdata)
        await Timer(1, unit="ps")
        return value
