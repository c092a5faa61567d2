"""Edge model of the loop's start-up: line fill, feedback-side divider start and the D reading."""

import math
import random
from dataclasses import dataclass, replace

import numpy as np

from .model import CELLS, ModelError, PhaseLoop, check_code, delay_curve, loop_gain


@dataclass(frozen=True)
class StartTiming:
    # clkin's two flops on the input clock, and run's two flops on tap5
    gate_flops: int = 2
    run_flops: int = 2
    # run must lead a tap5 edge by this much to be taken on it
    setup: float = 50e-12
    # A pulse into a line at rest dies in cell 5 at ss and 800 MHz, so the model always drops it.
    first_pulse_lost: bool = True
    # The reading's threshold lies between T - guard - doubt and T - guard, so that it reads above
    # whenever D is at or over T. Where exactly is set by mismatch, and a seeded draw places it
    # once for each loop.
    reading_guard: float = 10e-12
    reading_doubt: float = 40e-12


class StartupLoop(PhaseLoop):
    """PhaseLoop with the start-up of the tap dividers and the detector built from the feedback side.

    Controls from the control block: preset, run, band, clk_en, freeze, locked, swap and the code.
    The pump also stops while either window flag is set in lock, as the fast gate on the top level
    does.
    """

    def __init__(self, parameters, fin_hz, code=2, timing=StartTiming(), seed=1):
        self.timing = timing
        self.locked = False
        self.swap = False
        self.rtl_freeze = False
        self.reading = None
        self.reading_forced = None
        self.reading_wrong = False
        self.pairs = []
        self.starts = []
        self.threshold_share = random.Random(seed).random()
        self.gated = []
        self.clk_en_in = False
        self._gate = [False] * timing.gate_flops
        self._gate_open = False
        self._gate_was_open = False
        self._index = 0
        self._passed = 0
        self._input_drops = 0
        self._release = None
        super().__init__(parameters, fin_hz, code)

    # the pump gate

    @property
    def freeze(self):
        return self.rtl_freeze or (self.locked and (self.up_wide or self.dn_wide))

    @freeze.setter
    def freeze(self, value):
        self.rtl_freeze = bool(value)

    # stimulus

    def drop_input_pulse(self):
        self._input_drops += 1

    def release_at(self, t_run, phase):
        """Move the input clock, while the gate is shut, so that run at t_run falls phase input
        periods after an input edge."""
        if self._fin <= 0:
            raise ModelError("no input clock to place the release against")
        if not 0 <= phase < 1:
            raise ModelError(f"release phase {phase} is outside 0 to 1")
        period = 1.0 / self._fin
        first = t_run - phase * period
        k = math.floor((self.time_s - first) / period) + 1
        self._next_input = first + k * period
        self._release = (t_run, phase)

    def line_periods(self):
        return CELLS * self.cell_delay() * self._fin

    def multiple(self):
        return 2 if self.band else 1

    # time

    def _line_arrival(self):
        self._fed_edge()

    def _after_event(self):
        self._flag_unpartnered()
        if self.freeze and not self.rtl_freeze and (not self.gated or self.gated[-1][1] is not None):
            self.gated.append([self.time_s, None])
        elif self.gated and self.gated[-1][1] is None and not self.freeze:
            self.gated[-1][1] = self.time_s

    def _next_event(self):
        event = super()._next_event()
        if self._reset_at is None:
            p = self.parameters
            for pending, since, window in ((self._up, self._up_since, p.window_up),
                                           (self._dn, self._dn_since, p.window_dn)):
                due = since + window + 1e-15 if pending else math.inf
                if self.time_s < due < event[0]:
                    event = (due, "flag")
        return event

    # control block inputs

    def _follow_run(self):
        if self.run and not self._was_run:
            self._start()
        if not self.run and (self._was_run or self._started):
            self._reset_dividers()
            self._started = False
        if not self.run:
            self.up_wide = self.dn_wide = self.slip = False
        self._was_run = self.run

    def _reset_dividers(self):
        super()._reset_dividers()
        self._started = False
        self._run_edges = 0
        self._fed_phase = 0
        self._ref_wait = None
        self._ref_phase = 0
        self._ref_running = False
        self._ref_index = None
        self._fed_index = None

    def _start(self):
        self._reset_dividers()
        self._started = True
        self._run_time = self.time_s
        self.reading = self.read_d()
        above = self.reading != self.swap
        self._ref_after = 1 if (not self.band or above) else 2
        filled = self._passed if self._gate_open else 0
        self.starts.append(dict(time=self.time_s, periods=self.line_periods(), reading=self.reading,
                                swap=self.swap, release=self._release_phase(), filled=filled,
                                pairs_before=len(self.pairs)))

    def _release_phase(self):
        if self._last_input is None or self._fin <= 0:
            return None
        return ((self.time_s - self._last_input) * self._fin) % 1.0

    def read_d(self):
        """Whether D at this VC reads above T, through the reading's guard and uncertain window."""
        if self.reading_forced is not None:
            return bool(self.reading_forced)
        timing = self.timing
        period = 1.0 / self._fin if self._fin > 0 else math.inf
        line = CELLS * self.cell_delay()
        if self.reading_wrong:
            return line < period
        return line >= period - timing.reading_guard - self.threshold_share * timing.reading_doubt

    # input, taps and dividers

    @property
    def clk_en(self):
        """The clock gate as the line sees it, after clkin's retiming flops."""
        return self._gate_open

    @clk_en.setter
    def clk_en(self, value):
        self.clk_en_in = bool(value)

    def _input_edge(self):
        if self._input_drops:
            self._input_drops -= 1
            t = self._next_input
            self._last_input = t
            self._next_input = t + 1.0 / self._fin if self._fin > 0 else math.inf
            return

        # The gate passes this edge if the last flop held clk_en before it.
        self._gate_open = self._gate[-1]
        self._gate = [self.clk_en_in] + self._gate[:-1]
        first = self._gate_open and not self._gate_was_open
        self._gate_was_open = self._gate_open
        if first:
            self._passed = 0
        if self._gate_open:
            self._passed += 1
        self._index = self._input_count
        pulses = len(self._line)
        super()._input_edge()
        if len(self._line) > pulses:
            if first and self.timing.first_pulse_lost:
                self._line.pop()
            else:
                self._line[-1].append(self._index)

    def _ref_divider_edge(self, t):
        self._tap0_edge(t, self._index)

    def _tap0_edge(self, t, index):
        if not self._started or self._ref_wait is None:
            return
        if not self._ref_running:
            self._ref_wait -= 1
            if self._ref_wait > 0:
                return
            self._ref_running = True
            self._ref_phase = 0
        else:
            self._ref_phase += 1
        if self.band and self._ref_phase % 2:
            return
        self._ref_index = index
        self._detector_ref(t)

    def _fed_edge(self):
        t = self.time_s
        _, index = self._line.pop(0)
        if self._drop_pending:
            self._drop_pending -= 1
            return
        if not self._started:
            return

        # run reaches the divider's toggle enable through two flops on tap5
        if self._run_edges < self.timing.run_flops:
            if t - self._run_time >= self.timing.setup:
                self._run_edges += 1
            return
        first = self._fed_phase == 0 and self._ref_wait is None
        toggle = self._fed_phase
        self._fed_phase += 1
        if self.band and toggle % 2:
            return
        if first:
            self._ref_wait = self._ref_after
        self._fed_index = index
        self._detector_fed(t)

    # detector

    def _compare(self, fed_time, ref_time):
        super()._compare(fed_time, ref_time)
        self.pairs.append((self._ref_index, self._fed_index))

    def pairing(self):
        """Input periods from the feedback pulse to the reference pulse of the first comparison
        since the last start, or None before it."""
        if not self.starts or len(self.pairs) <= self.starts[-1]["pairs_before"]:
            return None
        ref, fed = self.pairs[self.starts[-1]["pairs_before"]]
        return ref - fed


def shaped_parameters(parameters, fin_hz, band, code, start_periods, lock_vc=0.8, gain=None):
    """The corner's figures with one code's delay curve stretched so that the line is start_periods
    input periods long at VDD and locks at lock_vc, and the pump scaled for a G of gain there."""
    code = check_code(code)
    period = 1.0 / fin_hz
    multiple = 2 if band else 1
    curve = delay_curve(parameters, band, code)
    top = float(np.interp(parameters.vdd, parameters.vc, curve))
    middle = float(np.interp(lock_vc, parameters.vc, curve))
    if not start_periods < multiple or middle <= top:
        raise ModelError(f"a line of {start_periods} periods at VDD cannot be stretched to lock at {lock_vc} V")
    scale = (multiple - start_periods) * period / CELLS / (middle - top)
    shaped = start_periods * period / CELLS + scale * (curve - top)
    name = "delay_2t" if band else "delay_t"
    table = getattr(parameters, name).copy()
    table[code] = shaped
    result = replace(parameters, **{name: table})
    if gain is not None:
        present = loop_gain(result, fin_hz, band, code)
        factor = gain / present
        result = replace(result, i_up_t=factor * result.i_up_t, i_dn_t=factor * result.i_dn_t,
                         i_up_2t=factor * result.i_up_2t, i_dn_2t=factor * result.i_dn_2t)
    return result
