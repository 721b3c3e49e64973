import heapq
import math

import cocotb
from cocotb.triggers import Edge, Timer
from cocotb.utils import get_sim_time

from model.loop import WORD_VALID, Dco, Reference, Tdc

APPLY_DELAY = 0.5e-9
TICK = 10e-9


def _integer(handle):
    try:
        return int(handle.value)
    except ValueError:
        return None


class Analog:
    """The analog side of the loop around adpll_ctrl: reference, DCO, TDC, VPA and ref_buf.

    Times are in s from the start of the model. The logic's outputs are read APPLY_DELAY after each
    edge of ref_b and ckr, the clocks that move them, and a new code acts on the DCO from then on.
    Drift and any change that a test makes to the DCO's scales act at the next tick, every TICK.
    """

    def __init__(self, dut, table, reference=None, step_scale=1.0, **dco_options):
        self.dut = dut
        self.table = table
        self.reference = reference or Reference()
        self.dco = Dco(table, **dco_options)
        self.tdc = Tdc(table, step_scale)
        self.edges = []
        self.counts = []
        self.code_changes = []
        self.lock_changes = []
        self.now = 0.0
        self._base = None
        self._events = []
        self._phase_events = []
        self._order = 0
        self._released = False
        self._count_base = 0
        self._ckv8 = 0
        self._ckv8_next = math.inf
        self._ckr = 0
        self._div_rst = 1
        self._tasks = []

    # scheduling

    def _at(self, t, action):
        self._order += 1
        heapq.heappush(self._events, (t, self._order, action))

    def _at_phase(self, phase, action):
        self._order += 1
        heapq.heappush(self._phase_events, (phase, self._order, action))

    def start(self):
        self._base = get_sim_time("ps")
        dut = self.dut
        dut.ref_b.value = 0
        dut.ckr.value = 0
        dut.ckv8.value = 0
        dut.vpa_q.value = 0
        dut.tdc_q.value = self.tdc.word(self.dco, 0.0, *self.table.chosen_trim)
        self._schedule_reference(0)
        self._at(TICK, self._tick)
        self._tasks = [cocotb.start_soon(self._run()), cocotb.start_soon(self._watch_lock())]
        return self

    def stop(self):
        for task in self._tasks:
            task.kill()
        self._tasks = []

    def time(self):
        """Present simulation time on the model's scale."""
        return (get_sim_time("ps") - self._base) * 1e-12

    async def _run(self):
        while True:
            t_event = self._events[0][0] if self._events else math.inf
            t_phase = self.dco.time_of(self._phase_events[0][0]) if self._phase_events else math.inf
            t_ckv8 = self.dco.time_of(self._ckv8_next) if self._released else math.inf
            t = min(t_event, t_phase, t_ckv8)
            wait = self._base + round(t * 1e12) - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, "ps")
            self.now = t
            if t == t_event:
                heapq.heappop(self._events)[2]()
            elif t == t_phase:
                heapq.heappop(self._phase_events)[2]()
            else:
                self._toggle_ckv8()

    async def _watch_lock(self):
        while True:
            await Edge(self.dut.lock)
            self.lock_changes.append((self.time(), _integer(self.dut.lock)))

    # reference cycle

    def _ref_rise(self, n):
        t = self.now
        dut = self.dut
        dut.ref_b.value = 1
        self.edges.append((n, t, self.dco.phase(t)))
        trim = self._trim()
        freeze = t + self.tdc.window(*trim)
        self._at(freeze + WORD_VALID, lambda: self._sample(freeze, trim))
        self._at(t + self.tdc.smp(*trim), self._smp)
        self._at(t + self.reference.period / 2, self._ref_fall)
        self._at(t + APPLY_DELAY, self._apply)
        self._schedule_reference(n + 1)

    def _schedule_reference(self, n):
        n = self.reference.next_index(n)
        self._at(self.reference.rise(n), lambda: self._ref_rise(n))

    def _trim(self):
        cs, va = _integer(self.dut.cs), _integer(self.dut.va)
        if cs is None or va is None:
            return self.table.chosen_trim
        return cs, va

    def _sample(self, freeze, trim):
        self.dut.tdc_q.value = self.tdc.word(self.dco, freeze, *trim)

    def _smp(self):
        if self.dco.running:
            cks = math.floor(self.dco.phase(self.now) - 0.5) + 1.5
            self._at_phase(cks, lambda: self._cks(cks))

    def _cks(self, phase):
        count = math.floor(phase) - self._count_base if self._released else 0
        self.dut.vpa_q.value = count % 8
        self.counts.append((self.now, count % 8))
        self._at_phase(phase + 1, self._ckr_rise)

    def _ckr_rise(self):
        self.dut.ckr.value = 1
        self._ckr = 1
        self._at(self.now + APPLY_DELAY, self._apply)

    def _ref_fall(self):
        self.dut.ref_b.value = 0
        if self.dco.running:
            second = math.floor(self.dco.phase(self.now) - 0.5) + 2.5
            self._at_phase(second, self._ckr_fall)
        self._at(self.now + APPLY_DELAY, self._apply)

    def _ckr_fall(self):
        if self._ckr:
            self.dut.ckr.value = 0
            self._ckr = 0
            self._at(self.now + APPLY_DELAY, self._apply)

    # ckv8, the MSB of the fast count: up at count 3 to 4, down at 7 to 0

    def _toggle_ckv8(self):
        self._ckv8 = 1 if (self._ckv8_next - self._count_base) % 8 == 4 else 0
        self.dut.ckv8.value = self._ckv8
        self._ckv8_next += 4

    def _tick(self):
        self.dco.retime(self.now)
        self._at(self.now + TICK, self._tick)

    # logic outputs

    def _apply(self):
        dut, t = self.dut, self.now
        enable = _integer(dut.dco_en) == 1
        if enable and not self.dco.running:
            self.dco.enable(t)
        elif not enable and self.dco.running:
            self.dco.disable(t)
            self._phase_events.clear()
            if self._ckr:
                dut.ckr.value = 0
                self._ckr = 0

        held = _integer(dut.div_rst) != 0
        if held and self._released:
            self._released = False
            if self._ckv8:
                dut.ckv8.value = 0
                self._ckv8 = 0
        elif not held and not self._released:
            self._released = True
            self._count_base = math.floor(self.dco.phase(t))
            self._ckv8_next = self._count_base + 4

        codes = (_integer(dut.pvt), _integer(dut.acq), _integer(dut.trk))
        if None not in codes and codes != self.dco.codes:
            self.dco.set_codes(t, codes)
            self.code_changes.append((t, codes))
