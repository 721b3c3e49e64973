import math

from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from model.analog import Analog
from model.loop import F_REF, lock_time, phase_error
from model.tables import CornerTable

CTRL, FCW, REGA, REGT, FILT, TRIM, STATUS, CODES = range(8)
STATES = ("RESET", "START", "PVT", "ACQ", "TRIM", "GAIN", "TRK", "FAIL")
CTRL_RESET = 0x65
LOCK_LIMIT = 5e-6
COLD_RUN = 8e-6
# a register write reaches the loop through a handshake, so "at once" allows five reference cycles
AT_ONCE = 100e-9


def fcw_code(value):
    return round(value * 256)


def field(word, low, width):
    return (word >> low) & ((1 << width) - 1)


class Bench:
    """adpll_ctrl closed around the model, with the register port and the truth of the DCO."""

    def __init__(self, dut, corner="tt", **options):
        self.dut = dut
        self.table = CornerTable.load(corner)
        self.analog = Analog(dut, self.table, **options)
        self.dco = self.analog.dco
        self.release = None
        self.fcw = 12.0

    async def start(self, fcw=12.0, reset_cycles=4):
        """Reset with the reference running, release at a falling edge of ref_b, then set the FCW."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.analog.start()
        for _ in range(reset_cycles):
            await FallingEdge(dut.ref_b)
        dut.rst_n.value = 1
        self.release = self.analog.time()
        if fcw != 12.0:
            await self.cycles(2)
            await self.set_fcw(fcw)
        return self

    def finish(self):
        self.analog.stop()

    def now(self):
        return self.analog.time()

    async def until(self, t):
        """Wait until model time t."""
        wait = round((t - self.now()) * 1e12)
        if wait > 0:
            await Timer(wait, "ps")

    async def wait(self, duration):
        await self.until(self.now() + duration)

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_b)

    # register port, driven after a falling edge of ref_b and taken at the next rising edge

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ref_b)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await RisingEdge(dut.ref_b)
        self.written = self.now()
        await FallingEdge(dut.ref_b)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_b)
        dut.reg_addr.value = address
        await Timer(1, "ns")
        return int(dut.reg_rdata.value)

    async def registers(self):
        return [await self.read(address) for address in range(8)]

    async def set_fcw(self, value):
        await self.write(FCW, fcw_code(value))
        self.fcw = value
        self.fcw_written = self.written

    async def status(self):
        word = await self.read(STATUS)
        return {"lock": field(word, 0, 1), "lol": field(word, 1, 1), "cal_fail": field(word, 2, 1),
                "ref_lost": field(word, 3, 1), "fcw_err": field(word, 4, 1),
                "state": STATES[field(word, 8, 3)]}

    async def codes(self):
        word = await self.read(CODES)
        return field(word, 0, 5), field(word, 5, 5), field(word, 10, 6)

    # truth of the model

    def lock_output(self):
        try:
            return int(self.dut.lock.value)
        except ValueError:
            return None

    def lock_changes(self, start=0.0, stop=math.inf):
        return [(t, v) for t, v in self.analog.lock_changes if start <= t < stop]

    def lock_high_spans(self, start, stop):
        """Spans of [start, stop] with lock high."""
        level = 0
        changes = []
        for t, value in self.analog.lock_changes:
            if t < start:
                level = value
            elif t < stop:
                changes.append((t, value))
        spans, opened = [], start if level == 1 else None
        for t, value in changes:
            if value == 1 and opened is None:
                opened = t
            elif value != 1 and opened is not None:
                spans.append((opened, t))
                opened = None
        if opened is not None:
            spans.append((opened, stop))
        return spans

    def step(self):
        trim = (int(self.dut.cs.value), int(self.dut.va.value))
        return self.analog.tdc.step(*trim)

    def target(self, fcw=None):
        return (fcw or self.fcw) * F_REF

    def frequency(self, span=1e-6, end=None):
        end = self.now() if end is None else end
        return self.dco.frequency(end - span, end)

    def frequency_error(self, span=1e-6, end=None, fcw=None):
        return self.frequency(span, end) / self.target(fcw) - 1

    def lock_time(self, start=None, fcw=None):
        start = self.release if start is None else start
        return lock_time(self.analog.edges, fcw or self.fcw, self.step(), start)

    def phase_errors(self, start, fcw=None):
        records = [r for r in self.analog.edges if r[1] >= start]
        return phase_error(records, fcw or self.fcw)

    def false_lock(self, start, stop, fcw=None, window=100e-9):
        """Worst relative frequency error of the DCO over the spans with lock high, in 100 ns windows."""
        worst = 0.0
        for low, high in self.lock_high_spans(start, stop):
            t = low
            while t + window <= high:
                worst = max(worst, abs(self.dco.frequency(t, t + window) / self.target(fcw) - 1))
                t += window
        return worst

    def set_scale(self, frequency=None, acq_gain=None, trk_gain=None):
        """Change the DCO from the next model tick on."""
        if frequency is not None:
            self.dco.frequency_scale = frequency
        if acq_gain is not None:
            self.dco.acq_gain = acq_gain
        if trk_gain is not None:
            self.dco.trk_gain = trk_gain

    async def wait_lock(self, limit):
        """Wait for the lock output until model time limit; True when it is high."""
        if self.lock_output() != 1 and self.now() < limit:
            await First(RisingEdge(self.dut.lock), Timer(round((limit - self.now()) * 1e12), "ps"))
        return self.lock_output() == 1

    async def wait_state(self, states, limit):
        """Poll STATUS once a reference cycle until the state is one of states; the state or None."""
        while self.now() < limit:
            state = (await self.status())["state"]
            if state in states:
                return state
        return None


class Verdict:
    """Every failed check of a case, reported together, and the figures behind them in the log."""

    def __init__(self, dut):
        self.log = dut._log
        self.misses = []

    def note(self, text):
        self.log.info(text)

    def check(self, passed, message):
        if not passed:
            self.misses.append(message)
        return passed

    def close(self):
        assert not self.misses, "; ".join(self.misses)


def microseconds(t):
    return "none" if t is None else f"{t * 1e6:.2f} us"


async def check_lock(bench, verdict, start, fcw=None, run_end=None):
    """Model lock time from start under 5 us, lock output asserted and held to the end, the DCO
    within 0.1 % of the target over the last microsecond and no cal_fail."""
    end = bench.now() if run_end is None else run_end
    locked = bench.lock_time(start, fcw)
    error = bench.frequency_error(1e-6, end, fcw)
    changes = bench.lock_changes(start, end)
    rises = [t for t, value in changes if value == 1]
    verdict.note(f"lock time {microseconds(locked)}, lock output up at {microseconds(rises[0] - start) if rises else 'none'}, "
                 f"DCO {error * 100:+.4f} % from the target over the last us")
    verdict.check(locked is not None and locked < LOCK_LIMIT,
                  f"model lock time {microseconds(locked)} from {microseconds(start)}, limit 5 us")
    falls_after = [t for t, value in changes if rises and t > rises[0] and value != 1]
    verdict.check(bench.lock_output() == 1 and rises, "lock output not asserted by the end")
    verdict.check(not falls_after, f"lock output fell after it was asserted, at {microseconds(falls_after[0]) if falls_after else ''}")
    verdict.check(abs(error) < 1e-3, f"DCO {error * 100:+.3f} % from the target over the last us, limit 0.1 %")
    status = await bench.status()
    verdict.check(not status["cal_fail"], f"cal_fail set, state {status['state']}")
    return status
