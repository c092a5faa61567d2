"""Phase-domain model of the quorum-taps loop, stepped edge by edge."""

import math
from dataclasses import dataclass, field

import numpy as np

from .measure import lock_point

CELLS = 5
TOLERANCE = 25e-12
HOLD = 100


class ModelError(Exception):
    pass


@dataclass
class LoopParameters:
    corner: str
    vdd: float
    vc: np.ndarray
    delay_t: np.ndarray
    delay_2t: np.ndarray
    i_up_t: np.ndarray
    i_dn_t: np.ndarray
    i_up_2t: np.ndarray
    i_dn_2t: np.ndarray
    c_loop: float
    reset_pulse: float
    leak: float
    lag: float
    window: float = 60e-12
    stop_fraction: float = 0.88
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("vc", "delay_t", "delay_2t", "i_up_t", "i_dn_t", "i_up_2t", "i_dn_2t"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        self.check()

    def check(self):
        grid = self.vc
        if grid.ndim != 1 or grid.size < 3:
            raise ModelError("VC grid needs at least three points")
        if np.any(np.diff(grid) <= 0):
            raise ModelError("VC grid is not ascending")
        for name in ("delay_t", "delay_2t", "i_up_t", "i_dn_t", "i_up_2t", "i_dn_2t"):
            values = getattr(self, name)
            if values.shape != grid.shape:
                raise ModelError(f"{name} has {values.size} points for {grid.size} VC points")
            if not np.all(np.isfinite(values)):
                raise ModelError(f"{name} holds a missing figure")
        for name in ("delay_t", "delay_2t"):
            if np.any(getattr(self, name) <= 0):
                raise ModelError(f"{name} holds a zero or negative delay")

        # A pump source that has run out of headroom at a rail leaks a little the wrong way (23 nA
        # at ss), so only a reverse current above 1% of the largest one is taken as an error.
        for name in ("i_up_t", "i_dn_t", "i_up_2t", "i_dn_2t"):
            values = getattr(self, name)
            if np.all(values <= 0) or np.any(values < -0.01 * values.max()):
                raise ModelError(f"{name} holds a negative current")
            setattr(self, name, np.clip(values, 0.0, None))
        for name in ("vdd", "c_loop", "reset_pulse", "lag", "window", "stop_fraction"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} = {value!r} is not a positive figure")
        if not math.isfinite(self.leak):
            raise ModelError(f"leak = {self.leak!r} is not a figure")


def delay(parameters, vc, band):
    curve = parameters.delay_2t if band else parameters.delay_t
    return float(np.interp(vc, parameters.vc, curve))


def currents(parameters, vc, band):
    if band:
        up, down = parameters.i_up_2t, parameters.i_dn_2t
    else:
        up, down = parameters.i_up_t, parameters.i_dn_t
    return float(np.interp(vc, parameters.vc, up)), float(np.interp(vc, parameters.vc, down))


def line_gain(parameters, vc, band):
    """Delay gain of the five cells at vc, s/V (positive: delay falls as VC rises)."""
    curve = parameters.delay_2t if band else parameters.delay_t
    slope = np.gradient(curve, parameters.vc)
    return -CELLS * float(np.interp(vc, parameters.vc, slope))


def lock_vc(parameters, fin_hz, band, offset=0.0):
    """VC at which the line is N input periods plus offset long, or None if it cannot get there."""
    target = ((2 if band else 1) / fin_hz + offset) / CELLS
    curve = parameters.delay_2t if band else parameters.delay_t
    difference = curve - target
    for k in range(difference.size - 1):
        if difference[k] == 0:
            return float(parameters.vc[k])
        if difference[k] * difference[k + 1] < 0:
            share = difference[k] / (difference[k] - difference[k + 1])
            return float(parameters.vc[k] + share * (parameters.vc[k + 1] - parameters.vc[k]))
    if difference[-1] == 0:
        return float(parameters.vc[-1])
    return None


def loop_gain(parameters, fin_hz, band):
    """Per-comparison gain G = Icp Kdl / C at the lock point, with Icp the mean of up and down."""
    vc = lock_vc(parameters, fin_hz, band)
    if vc is None:
        return None
    up, down = currents(parameters, vc, band)
    return 0.5 * (up + down) * line_gain(parameters, vc, band) / parameters.c_loop


# sampled first-order loop

def bandwidth_ratio(gain, compare_ratio):
    """-3 dB bandwidth of G z^-1 / (1 - (1 - G) z^-1) over the input frequency.

    compare_ratio is the comparison rate over the input frequency (1 in the T band, 0.5 in the 2T).
    """
    # Above G = 1 the loop corrects past the error every comparison and the response peaks.
    if not 0 < gain <= 1:
        raise ModelError(f"gain {gain} is outside 0 to 1, where the sampled loop does not ring")
    pole = 1.0 - gain
    if pole == 0:
        return 0.5 * compare_ratio
    cosine = (1.0 + pole * pole - 2.0 * gain * gain) / (2.0 * pole)
    omega = math.pi if cosine <= -1 else math.acos(cosine)
    return omega / (2.0 * math.pi) * compare_ratio


def sampled_response(gain, lag, compare_period, start_error, count):
    """Error at each comparison of a sampled loop that reaches the line through a lag."""
    decay = math.exp(-compare_period / lag) if lag > 0 else 0.0
    error = start_error
    pending = 0.0
    errors = []
    for _ in range(count):
        errors.append(error)
        pending += -gain * error
        step = pending * (1.0 - decay)
        pending -= step
        error += step
    return np.array(errors)


def overshoot_pct(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or errors[0] == 0:
        raise ModelError("overshoot needs a run that starts with an error")
    opposite = -np.sign(errors[0]) * errors
    return 100.0 * max(0.0, float(opposite.max())) / abs(float(errors[0]))


# edge-by-edge loop

class PhaseLoop:
    """Input clock, line, band dividers, detector, pump and loop capacitor, edge by edge."""

    def __init__(self, parameters: LoopParameters, fin_hz: float):
        self.parameters = parameters
        self.preset = False
        self.run = False
        self.band = False
        self.clk_en = False
        self.freeze = False

        self.up_wide = False
        self.dn_wide = False
        self.slip = False
        self.harm = False
        self.vc = parameters.vdd
        self.vc_line = parameters.vdd
        self.error_s = 0.0
        self.time_s = 0.0

        self.comparisons = []
        self._fin = 0.0
        self._next_input = math.inf
        self._last_input = None
        self._input_count = 0
        self._prescaled = []
        self._line = []
        self._drop_pending = 0
        self._was_run = False
        self._reset_dividers()
        self.set_frequency(fin_hz)

    # controls

    def set_frequency(self, fin_hz):
        if fin_hz < 0 or not math.isfinite(fin_hz):
            raise ModelError(f"input frequency {fin_hz} Hz")
        self._fin = fin_hz
        if fin_hz == 0:
            self._next_input = math.inf
            return
        period = 1.0 / fin_hz
        start = self._last_input + period if self._last_input is not None else self.time_s + period
        self._next_input = max(start, self.time_s)

    def drop_feedback_edge(self):
        self._drop_pending += 1

    def prescaled_edges(self, t0, t1):
        edges = np.asarray(self._prescaled, dtype=float)
        return edges[(edges >= t0) & (edges < t1)]

    # time

    def advance(self, t_s):
        while True:
            self._follow_run()
            event_time, kind = self._next_event()
            if event_time > t_s:
                break
            self._integrate(event_time)
            if kind == "input":
                self._input_edge()
            elif kind == "fed":
                if self._line[0][0] >= 1.0 - 1e-9:
                    self._line.pop(0)
                    self._fed_edge()
            elif kind == "reset":
                self._finish_reset()
        self._integrate(t_s)
        self._follow_run()
        self._flag_unpartnered()

    def _next_event(self):
        candidates = [(self._next_input, "input")]
        if self._line:
            transit = CELLS * delay(self.parameters, self.vc_line, self.band)
            remaining = max(0.0, 1.0 - self._line[0][0]) * transit
            candidates.append((self.time_s + max(remaining, 1e-16), "fed"))
        if self._reset_at is not None:
            candidates.append((self._reset_at, "reset"))
        return min(candidates)

    # pump, capacitor and lag

    def _integrate(self, t_end):
        p = self.parameters
        while self.time_s < t_end:
            step = min(t_end - self.time_s, 1e-9)
            start = self.vc
            if self.preset:
                end = p.vdd
            else:
                current = -p.leak
                if not self.freeze:
                    i_up, i_dn = currents(p, start, self.band)
                    current += i_up * self._up - i_dn * self._dn
                end = min(p.vdd, max(0.0, start + current * step / p.c_loop))
            slope = (end - start) / step
            decay = math.exp(-step / p.lag)
            line_start = self.vc_line
            self.vc_line = end - slope * p.lag + (self.vc_line - start + slope * p.lag) * decay
            self.vc = end
            self.time_s += step

            # edges in flight move along the line at the delay of the moment
            if self._line:
                rate = step / (CELLS * delay(p, 0.5 * (line_start + self.vc_line), self.band))
                for edge in self._line:
                    edge[0] += rate

    # input and line

    def _input_edge(self):
        t = self._next_input
        self._last_input = t
        if self._input_count % 8 == 0:
            self._prescaled.append(t)
        self._input_count += 1
        self._next_input = t + 1.0 / self._fin if self._fin > 0 else math.inf
        if not self.clk_en:
            return

        p = self.parameters
        cell = delay(p, self.vc_line, self.band)
        period = 1.0 / self._fin if self._fin > 0 else math.inf
        phase = ((-2.0 * cell) / period) % 1.0
        self.harm = phase < 0.5
        self._ref_divider_edge(t)
        if cell > p.stop_fraction * 0.5 * period:
            return
        self._line.append([0.0])

    def _reset_dividers(self):
        self._ref_count = 0
        self._fed_count = 0
        self._masked = False
        self._up = 0
        self._dn = 0
        self._up_since = None
        self._dn_since = None
        self._reset_at = None

    def _follow_run(self):
        if self.run and not self._was_run:
            self._reset_dividers()
        if not self.run:
            if self._was_run or self._up or self._dn:
                self._reset_dividers()
            self.up_wide = self.dn_wide = self.slip = False
        self._was_run = self.run

    def _divided(self, count):
        return self.band and count % 2 == 0

    def _ref_divider_edge(self, t):
        if not self.run:
            return
        self._ref_count += 1
        if self._divided(self._ref_count):
            return
        if not self._masked:
            self._masked = True
            return
        self._detector_ref(t)

    def _fed_edge(self):
        t = self.time_s
        if self._drop_pending:
            self._drop_pending -= 1
            return
        if not self.run:
            return
        self._fed_count += 1
        if self._divided(self._fed_count):
            return
        self._detector_fed(t)

    # detector

    def _detector_ref(self, t):
        if self._reset_at is not None:
            return
        if self._up:
            self.slip = True
            return
        self._up = 1
        self._up_since = t
        if self._dn:
            self._compare(self._dn_since, t)

    def _detector_fed(self, t):
        if self._reset_at is not None or self._dn:
            return
        self._dn = 1
        self._dn_since = t
        if self._up:
            self._compare(t, self._up_since)

    def _compare(self, fed_time, ref_time):
        error = fed_time - ref_time
        self.error_s = error
        self.up_wide = error > self.parameters.window
        self.dn_wide = error < -self.parameters.window
        self.comparisons.append((ref_time, error))
        self._reset_at = max(fed_time, ref_time) + self.parameters.reset_pulse

    def _finish_reset(self):
        self._up = self._dn = 0
        self._up_since = self._dn_since = None
        self._reset_at = None

    def _flag_unpartnered(self):
        if self._reset_at is not None:
            return
        window = self.parameters.window
        if self._up and self.time_s - self._up_since > window:
            self.up_wide, self.dn_wide = True, False
        if self._dn and self.time_s - self._dn_since > window:
            self.up_wide, self.dn_wide = False, True


# start-up runs

def acquire(parameters, fin_hz, band, cycles=2000, start_vc=None, preset_time=20e-9):
    """Start-up as the control block runs it, from VC preset (or start_vc) with the clock gated.

    Returns the comparison times (s, from the first compared edge), the errors (s) and the VC trace.
    """
    loop = PhaseLoop(parameters, fin_hz)
    loop.band = band
    period = 1.0 / fin_hz
    if start_vc is None:
        loop.preset = True
        loop.advance(preset_time)
        loop.preset = False
    else:
        loop.vc = loop.vc_line = start_vc
        loop.advance(preset_time)
    loop.run = True
    loop.advance(preset_time + 3 * period)
    loop.clk_en = True
    start = loop.time_s
    trace = []
    for k in range(cycles):
        loop.advance(start + (k + 1) * period)
        trace.append(loop.vc)
    if not loop.comparisons:
        raise ModelError(f"no comparison at {fin_hz / 1e6:.0f} MHz")
    times = np.array([c[0] for c in loop.comparisons])
    errors = np.array([c[1] for c in loop.comparisons])
    return times - times[0], errors, np.array(trace)


def lock_cycles(times, errors, fin_hz):
    """Input cycles from the first compared edge until the error stays within 25 ps for 100
    comparisons."""
    n0 = lock_point(times, errors, tolerance=TOLERANCE, hold=HOLD)
    if n0 is None:
        return None
    return (times[n0] - times[0]) * fin_hz


def settle_time(times, errors, tolerance=TOLERANCE):
    """Time from the first comparison until the error stays within tolerance to the end."""
    errors = np.asarray(errors, dtype=float)
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if errors.size == 0:
        raise ModelError("no comparisons")
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= errors.size:
        return None
    return float(times[outside[-1] + 1] - times[0])


# figures for runs without ngspice

def design_parameters(corner: str = "tt") -> LoopParameters:
    """Typed-in tt figures for benches that run without ngspice. The model rows never use them."""
    if corner != "tt":
        raise ModelError(f"no typed-in figures for corner {corner}")
    vc = np.round(np.arange(0.3, 1.8001, 0.1), 2)
    ps, ua = 1e-12, 1e-6

    # model bench run at tt (build/model_plot), line decks at 400 MHz, settled cell delay
    delay_t = ps * np.array([529.3, 517.7, 505.6, 494.4, 477.0, 457.5, 437.4, 418.0,
                             400.7, 383.3, 363.3, 341.6, 329.2, 324.6, 321.8, 319.4])
    delay_2t = ps * np.array([684.9, 672.4, 661.0, 648.2, 631.5, 604.4, 575.5, 553.0,
                              533.8, 513.8, 485.7, 450.9, 427.6, 417.1, 410.9, 405.4])

    # the same run, blocks deck, pump held up or down (DC)
    i_up_t = ua * np.array([20.06, 20.05, 20.05, 20.04, 20.02, 19.99, 19.95, 19.90,
                            19.84, 19.75, 19.63, 19.43, 18.89, 16.33, 9.75, 0.0])
    i_dn_t = ua * np.array([20.02, 20.04, 20.05, 20.05, 20.03, 20.01, 19.97, 19.92,
                            19.85, 19.76, 19.65, 19.50, 19.34, 19.23, 19.18, 19.16])
    i_up_2t = ua * np.array([39.87, 39.86, 39.85, 39.82, 39.78, 39.73, 39.64, 39.53,
                             39.37, 39.13, 38.70, 37.58, 33.57, 25.24, 13.77, 0.0])
    i_dn_2t = ua * np.array([39.80, 39.85, 39.86, 39.85, 39.82, 39.76, 39.68, 39.57,
                             39.40, 39.18, 38.82, 38.18, 37.37, 36.92, 36.75, 36.68])

    return LoopParameters(
        corner="tt",
        vdd=1.8,
        vc=vc,
        delay_t=delay_t,
        delay_2t=delay_2t,
        i_up_t=i_up_t,
        i_dn_t=i_dn_t,
        i_up_2t=i_up_2t,
        i_dn_2t=i_dn_2t,
        # the same run, blocks deck, AC on the capacitor lines of dll
        c_loop=0.512e-12,
        # the same run, blocks deck, detector
        reset_pulse=112e-12,
        # the same run, blocks deck, frozen pump and bias generator, worst over 0.3 to 1.4 V
        leak=-2.9e-12,
        # the same run, T-band line deck, VC step from 1.05 to 0.95 V
        lag=16.7e-9,
    )
