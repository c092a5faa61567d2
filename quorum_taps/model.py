"""Phase-domain model of the quorum-taps loop, stepped edge by edge."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from .measure import lock_point

CELLS = 5
CODES = 4
NOMINAL_CODE = 2
TOLERANCE = 25e-12
HOLD = 100


class ModelError(Exception):
    pass


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"range code {code!r} is not one of 0 to {CODES - 1}")
    return int(code)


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
    lag_t: float | None
    lag_2t: float | None
    window_up: float
    window_dn: float
    stop_t: float | None
    stop_2t: float | None
    # (band, code) of the curves that end where the line stopped switching, and of those that
    # end where they had flattened out, below which the delay is held
    stopped: tuple = ()
    held: tuple = ()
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
        # A row left wholly unmeasured (nan) is allowed, and any use of it raises. A row may also
        # stop short of the low end of the grid, where it was not measured; any other missing
        # point is an error.
        for name in ("delay_t", "delay_2t"):
            values = getattr(self, name)
            if values.shape != (CODES, grid.size):
                raise ModelError(
                    f"{name} has shape {values.shape}, not {CODES} codes by {grid.size} VC points"
                )
            for row in values:
                finite = np.isfinite(row)
                if not finite.any():
                    continue
                first = int(np.argmax(finite))
                if not finite[first:].all() or np.any(~np.isnan(row[~finite])):
                    raise ModelError(f"{name} holds a missing figure")
                if finite.sum() < 2:
                    raise ModelError(f"{name} holds a curve of one point")
        if np.all(np.isnan(self.delay_t)) and np.all(np.isnan(self.delay_2t)):
            raise ModelError("no delay curve in either band")
        for name in ("i_up_t", "i_dn_t", "i_up_2t", "i_dn_2t"):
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
        names = ["vdd", "c_loop", "reset_pulse", "window_up", "window_dn"]
        # No stop point means the line switched at every point measured in that band, and no
        # lag means the band was not measured.
        optional = ("stop_t", "stop_2t", "lag_t", "lag_2t")
        names += [name for name in optional if getattr(self, name) is not None]
        for name in names:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} = {value!r} is not a positive figure")
        if not math.isfinite(self.leak):
            raise ModelError(f"leak = {self.leak!r} is not a figure")


class OutOfRange(ModelError):
    """The line is asked for its delay below the VC range it was measured over."""


def measured(parameters, band, code):
    table = parameters.delay_2t if band else parameters.delay_t
    return bool(np.isfinite(table[check_code(code)][-1]))


def curve_points(parameters, band, code=NOMINAL_CODE):
    """VC and cell delay over the range the curve was measured."""
    curve = (parameters.delay_2t if band else parameters.delay_t)[check_code(code)]
    keep = np.isfinite(curve)
    if not keep.any():
        raise ModelError(f"no delay curve at code {code} in the {'2T' if band else 'T'} band")
    return parameters.vc[keep], curve[keep]


def delay_curve(parameters, band, code=NOMINAL_CODE):
    return curve_points(parameters, band, code)[1]


def lowest_vc(parameters, band, code=NOMINAL_CODE):
    return float(curve_points(parameters, band, code)[0][0])


def delay(parameters, vc, band, code=NOMINAL_CODE):
    """Cell delay at vc; below the measured range the lowest point's delay is held."""
    grid, curve = curve_points(parameters, band, code)
    return float(np.interp(vc, grid, curve))


def currents(parameters, vc, band):
    if band:
        up, down = parameters.i_up_2t, parameters.i_dn_2t
    else:
        up, down = parameters.i_up_t, parameters.i_dn_t
    return float(np.interp(vc, parameters.vc, up)), float(np.interp(vc, parameters.vc, down))


def line_gain(parameters, vc, band, code=NOMINAL_CODE):
    """Delay gain of the five cells at vc, s/V (positive: delay falls as VC rises)."""
    grid, curve = curve_points(parameters, band, code)
    slope = np.gradient(curve, grid)
    return -CELLS * float(np.interp(vc, grid, slope))


def lock_vc(parameters, fin_hz, band, code=NOMINAL_CODE, offset=0.0):
    """VC at which the line is N input periods plus offset long, or None if it cannot get there."""
    target = ((2 if band else 1) / fin_hz + offset) / CELLS
    grid, curve = curve_points(parameters, band, code)
    difference = curve - target
    for k in range(difference.size - 1):
        if difference[k] == 0:
            return float(grid[k])
        if difference[k] * difference[k + 1] < 0:
            share = difference[k] / (difference[k] - difference[k + 1])
            return float(grid[k] + share * (grid[k + 1] - grid[k]))
    if difference[-1] == 0:
        return float(grid[-1])
    return None


def loop_gain(parameters, fin_hz, band, code=NOMINAL_CODE):
    """Per-comparison gain G = Icp Kdl / C at the lock point, with Icp the mean of up and down."""
    vc = lock_vc(parameters, fin_hz, band, code)
    if vc is None:
        return None
    up, down = currents(parameters, vc, band)
    return 0.5 * (up + down) * line_gain(parameters, vc, band, code) / parameters.c_loop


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

    def __init__(self, parameters: LoopParameters, fin_hz: float, code: int = NOMINAL_CODE):
        self.parameters = parameters
        self.preset = False
        self.run = False
        self.band = False
        self.clk_en = False
        self.freeze = False
        self.code = check_code(code)

        self.up_wide = False
        self.dn_wide = False
        self.slip = False
        self.harm = False
        self.vc = parameters.vdd
        self.vc_line = parameters.vdd
        self.code_line = np.eye(CODES)[self.code]
        self.error_s = 0.0
        self.time_s = 0.0
        self.stopped = False
        self.dropped = 0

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

    def cell_delay(self, vc=None, weights=None):
        """Cell delay the line has now: each code's curve weighted by how far the bias has moved
        towards it."""
        vc = self.vc_line if vc is None else vc
        weights = self.code_line if weights is None else weights
        total = 0.0
        self.stopped = False
        for code, weight in enumerate(weights):
            if weight > 1e-12:
                grid, curve = curve_points(self.parameters, self.band, code)
                if vc < grid[0] - 1e-9:
                    # Below a curve that ends where the line stopped, the line does not switch.
                    # Below a curve that flattened out, or below the bottom of the control range,
                    # the delay is held. Below any other curve the model has no figure to go on.
                    key = (int(self.band), code)
                    if key in self.parameters.stopped:
                        self.stopped = True
                    elif key not in self.parameters.held and grid[0] > self.parameters.vc[0] + 1e-9:
                        raise OutOfRange(
                            f"VC {vc:.3f} V is below the {grid[0]:.2f} V that code {code} was"
                            f" measured down to in the {'2T' if self.band else 'T'} band"
                        )
                total += weight * float(np.interp(vc, grid, curve))
        return total

    def stop_fraction(self):
        return self.parameters.stop_2t if self.band else self.parameters.stop_t

    def lag(self):
        lag = self.parameters.lag_2t if self.band else self.parameters.lag_t
        if lag is None:
            raise ModelError(f"no lag measured in the {'2T' if self.band else 'T'} band")
        return lag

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
                    self._line_arrival()
            elif kind == "reset":
                self._finish_reset()
            self._after_event()
        self._integrate(t_s)
        self._follow_run()
        self._flag_unpartnered()

    def _line_arrival(self):
        self._line.pop(0)
        self._fed_edge()

    def _after_event(self):
        pass

    def _next_event(self):
        candidates = [(self._next_input, "input")]
        if self._line:
            transit = CELLS * self.cell_delay()
            remaining = max(0.0, 1.0 - self._line[0][0]) * transit
            candidates.append((self.time_s + max(remaining, 1e-16), "fed"))
        if self._reset_at is not None:
            candidates.append((self._reset_at, "reset"))
        return min(candidates)

    # pump, capacitor and lag

    def _integrate(self, t_end):
        p = self.parameters
        target = np.eye(CODES)[check_code(self.code)]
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
            lag = self.lag()
            decay = math.exp(-step / lag)
            line_start = self.vc_line
            self.vc_line = end - slope * lag + (self.vc_line - start + slope * lag) * decay

            # A code change reaches the line through the same lag as VC, since both act on the
            # bias nodes.
            code_start = self.code_line
            self.code_line = target + (code_start - target) * decay
            self.vc = end
            self.time_s += step

            # edges in flight move along the line at the delay of the moment
            if self._line:
                middle = self.cell_delay(
                    0.5 * (line_start + self.vc_line), 0.5 * (code_start + self.code_line)
                )
                rate = step / (CELLS * middle)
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

        cell = self.cell_delay()
        period = 1.0 / self._fin if self._fin > 0 else math.inf
        phase = ((-2.0 * cell) / period) % 1.0
        self.harm = phase < 0.5
        self._ref_divider_edge(t)
        stop = self.stop_fraction()
        if self.stopped or (stop is not None and cell > stop * 0.5 * period):
            self.dropped += 1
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
        self.up_wide = error > self.parameters.window_up
        self.dn_wide = error < -self.parameters.window_dn
        self.comparisons.append((ref_time, error))
        self._reset_at = max(fed_time, ref_time) + self.parameters.reset_pulse

    def _finish_reset(self):
        self._up = self._dn = 0
        self._up_since = self._dn_since = None
        self._reset_at = None

    def _flag_unpartnered(self):
        if self._reset_at is not None:
            return
        p = self.parameters
        if self._up and self.time_s - self._up_since > p.window_up:
            self.up_wide, self.dn_wide = True, False
        if self._dn and self.time_s - self._dn_since > p.window_dn:
            self.up_wide, self.dn_wide = False, True


# start-up runs

# The control block fills the line for two system cycles before run.
FILL_TIME = 40e-9


def acquire(
    parameters,
    fin_hz,
    band,
    code=NOMINAL_CODE,
    cycles=2000,
    start_vc=None,
    preset_time=20e-9,
    loop_class=None,
):
    """Start-up as the control block runs it, from VC preset (or start_vc) with the range code
    already settled.

    With loop_class (a PhaseLoop with the feedback-side start, such as startup.StartupLoop) the
    line runs from clk_en for FILL_TIME before run, as on the top level. Without it, the plain
    loop starts the dividers first and the line after them, behind its first-reference-edge mask.
    Returns the comparison times (s, from the first compared edge), the errors (s) and the VC
    trace, one point an input cycle.
    """
    loop = (loop_class or PhaseLoop)(parameters, fin_hz, code)
    loop.band = band
    period = 1.0 / fin_hz
    if start_vc is None:
        loop.preset = True
        loop.advance(preset_time)
        loop.preset = False
    else:
        loop.vc = loop.vc_line = start_vc
        loop.advance(preset_time)
    if loop_class is None:
        loop.run = True
        loop.advance(preset_time + 3 * period)
        loop.clk_en = True
    else:
        loop.clk_en = True
        loop.advance(preset_time + FILL_TIME)
        loop.run = True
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


def scaled_pump(parameters, scale):
    """The same loop with both pump currents of both bands scaled."""
    return replace(
        parameters,
        i_up_t=scale * parameters.i_up_t,
        i_dn_t=scale * parameters.i_dn_t,
        i_up_2t=scale * parameters.i_up_2t,
        i_dn_2t=scale * parameters.i_dn_2t,
    )


def gain_at_overshoot(
    parameters, fin_hz, band, code=NOMINAL_CODE, limit_pct=10.0, cycles=2000, steps=7,
    loop_class=None,
):
    """G at the lock point for which start-up from VC preset overshoots by limit_pct.

    The pump currents are scaled, so the line, the lag and the start error stay as measured.
    Returns None where the line cannot lock, or where no scale from 1/16 to 16 crosses the limit.
    """
    gain = loop_gain(parameters, fin_hz, band, code)
    if gain is None:
        return None

    # A start-up that leaves the measured curve overshoots by more than the curve's margin below
    # lock, which the bench makes larger than the limit.
    def overshoot(scale):
        try:
            _, errors, _ = acquire(
                scaled_pump(parameters, scale), fin_hz, band, code, cycles=cycles,
                loop_class=loop_class,
            )
        except OutOfRange:
            return math.inf
        return overshoot_pct(errors)

    # bracket by factors of 2, then halve the bracket in log scale
    scale = 1.0
    above = overshoot(scale) >= limit_pct
    while True:
        next_scale = scale / 2 if above else scale * 2
        if not 1 / 16 <= next_scale <= 16:
            return None
        if (overshoot(next_scale) >= limit_pct) != above:
            break
        scale = next_scale
    low, high = sorted((scale, next_scale))
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if overshoot(middle) >= limit_pct:
            high = middle
        else:
            low = middle
    return gain * math.sqrt(low * high)


# figures for runs without ngspice

TYPED = {
    "tt": dict(
        # model bench run at tt (build/model_run_tt3), schematic
        vdd=1.8,
        vc=[0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8],
        # line decks at 400 MHz, settled cell delay (ps), rows codes 0 to 3
        delay_t=[
            [
                700.3, 682.6, 667.5, 649.8, 624.8, 596.6, 567.7, 537.8,
                511.7, 484.1, 453.9, 414.7, 388.0, 370.9, 356.0, 341.8,
            ],
            [
                615.8, 600.2, 586.9, 570.7, 547.9, 522.5, 496.4, 472.7,
                452.0, 430.0, 405.3, 375.5, 356.7, 346.3, 337.9, 330.0,
            ],
            [
                531.9, 518.5, 507.0, 495.1, 477.4, 457.3, 436.4, 417.1,
                400.3, 382.2, 361.5, 340.1, 328.1, 323.7, 320.9, 318.6,
            ],
            [
                458.5, 446.9, 437.0, 427.6, 413.2, 396.6, 379.3, 366.9,
                356.4, 344.3, 329.5, 313.5, 305.7, 304.8, 305.5, 306.4,
            ],
        ],
        delay_2t=[
            [
                972.4, 953.5, 936.8, 899.6, 857.2, 802.0, 746.1, 708.6,
                675.4, 641.4, 598.7, 545.6, 506.7, 484.9, 467.6, 452.1,
            ],
            [
                812.1, 796.3, 782.4, 759.2, 731.4, 692.0, 651.3, 622.9,
                598.0, 572.0, 537.8, 495.2, 464.9, 449.8, 438.7, 429.2,
            ],
            [
                687.3, 674.0, 662.2, 649.3, 632.0, 604.3, 574.8, 552.1,
                532.3, 511.5, 483.0, 448.8, 425.1, 415.0, 408.5, 403.4,
            ],
            [
                596.1, 584.5, 574.3, 566.1, 553.9, 532.4, 509.1, 489.1,
                471.8, 453.4, 428.3, 402.0, 384.7, 379.4, 377.2, 376.2,
            ],
        ],
        # blocks deck, pump held up or down (DC, uA)
        i_up_t=[
            20.06, 20.05, 20.05, 20.04, 20.02, 19.99, 19.95, 19.90,
            19.84, 19.75, 19.63, 19.43, 18.89, 16.33, 9.75, 0.00,
        ],
        i_dn_t=[
            20.02, 20.04, 20.05, 20.05, 20.03, 20.01, 19.97, 19.92,
            19.85, 19.76, 19.65, 19.50, 19.34, 19.23, 19.18, 19.16,
        ],
        i_up_2t=[
            39.87, 39.86, 39.85, 39.82, 39.79, 39.73, 39.64, 39.53,
            39.37, 39.13, 38.70, 37.58, 33.57, 25.24, 13.77, 0.00,
        ],
        i_dn_2t=[
            39.80, 39.85, 39.86, 39.85, 39.82, 39.76, 39.68, 39.57,
            39.40, 39.18, 38.82, 38.18, 37.37, 36.92, 36.75, 36.68,
        ],
        # blocks deck: loop capacitor (pF), reset pulse (ps), leak (pA)
        c_loop=0.5118,
        reset_pulse=112,
        leak=-2.944,
        # T-band line deck at code 2, VC step from 1.05 to 0.95 V (ns)
        lag_t=16.89,
        lag_2t=16.89,
        window_up=60,
        window_dn=60,
        stop_t=None,
        stop_2t=0.88,
    ),
    "ss": dict(
        # model bench run at ss (build/model_ss), schematic
        vdd=1.71,
        vc=[0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.71],
        # line decks at 400 MHz, settled cell delay (ps), rows codes 0 to 3
        delay_t=[
            [
                725.0, 714.8, 703.2, 688.2, 670.2, 649.6, 627.9, 598.6,
                567.2, 537.3, 507.4, 487.7, 474.5, 463.2, 451.3,
            ],
            [
                654.6, 645.4, 634.9, 620.4, 603.1, 583.7, 563.2, 541.4,
                517.4, 494.5, 471.1, 457.6, 450.0, 444.1, 438.1,
            ],
            [
                582.9, 574.8, 565.4, 554.9, 541.9, 526.8, 510.6, 495.6,
                478.2, 461.5, 444.1, 434.5, 430.5, 428.1, 426.0,
            ],
            [
                521.8, 514.5, 506.2, 499.4, 490.3, 479.2, 467.0, 458.1,
                446.7, 435.7, 423.6, 416.2, 414.0, 413.3, 413.0,
            ],
        ],
        delay_2t=[
            [
                1003.8, 981.6, 962.7, 927.2, 890.1, 850.4, 809.7, 765.1,
                718.6, 674.0, 630.8, 600.4, 580.2, 562.9, 545.1,
            ],
            [
                860.4, 841.4, 825.2, 797.9, 769.0, 737.7, 705.4, 673.9,
                640.2, 607.4, 575.3, 554.7, 543.3, 534.5, 525.8,
            ],
            [
                742.1, 725.7, 711.7, 695.5, 677.5, 657.1, 635.2, 611.6,
                585.6, 560.0, 534.7, 520.2, 514.2, 510.6, 507.4,
            ],
            [
                658.2, 643.6, 631.2, 618.4, 604.0, 587.2, 569.1, 555.0,
                538.2, 521.2, 503.7, 492.8, 489.7, 488.9, 488.7,
            ],
        ],
        # blocks deck, pump held up or down (DC, uA)
        i_up_t=[
            20.95, 20.94, 20.93, 20.92, 20.89, 20.85, 20.79, 20.72,
            20.60, 20.43, 20.03, 18.63, 14.85, 8.77, 0.00,
        ],
        i_dn_t=[
            20.99, 21.02, 21.03, 21.03, 21.01, 20.97, 20.92, 20.85,
            20.74, 20.57, 20.23, 19.49, 18.68, 18.26, 18.09,
        ],
        i_up_2t=[
            41.50, 41.47, 41.44, 41.39, 41.31, 41.19, 41.01, 40.70,
            40.08, 38.49, 34.85, 28.97, 21.23, 11.90, 0.00,
        ],
        i_dn_2t=[
            41.57, 41.63, 41.63, 41.59, 41.52, 41.41, 41.24, 40.94,
            40.35, 38.98, 36.35, 33.54, 31.90, 31.22, 30.93,
        ],
        # blocks deck: loop capacitor (pF), reset pulse (ps), leak (pA)
        c_loop=0.5771,
        reset_pulse=135.4,
        leak=28.58,
        # T-band line deck at code 2, VC step from 1.05 to 0.95 V (ns)
        lag_t=21.69,
        lag_2t=21.69,
        window_up=60,
        window_dn=60,
        stop_t=None,
        stop_2t=0.88,
    ),
    "ff": dict(
        # ff table, run by hand with the kit's ff header on the present cell (schematic): T band from
        # the point records of build/model/table_ff_t, 2T band, pump, capacitor, reset pulse,
        # leak and windows from build/model/table_ff_2t
        vdd=1.89,
        vc=[0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.89],
        # line decks at 400 MHz at 0.3, 0.6, 0.9, 1.2 V and VDD, interpolated onto the grid (ps),
        # rows codes 0 to 3
        delay_t=[
            [
                410.6, 400.0, 389.4, 378.8, 364.3, 349.7, 335.2, 321.3,
                307.5, 293.7, 278.1, 262.6, 247.0, 231.5, 215.9, 200.4,
                186.3,
            ],
            [
                373.3, 365.7, 358.1, 350.5, 334.2, 317.9, 301.6, 289.9,
                278.3, 266.7, 254.1, 241.5, 228.9, 216.3, 203.7, 191.2,
                179.8,
            ],
            [
                333.2, 324.6, 316.0, 307.4, 297.6, 287.9, 278.1, 266.4,
                254.8, 243.2, 233.8, 224.5, 215.1, 205.8, 196.5, 187.1,
                178.7,
            ],
            [
                295.9, 290.4, 284.8, 279.2, 268.6, 258.0, 247.4, 238.5,
                229.5, 220.6, 214.1, 207.7, 201.2, 194.7, 188.3, 181.8,
                176.0,
            ],
        ],
        delay_2t=[
            [
                969.8, 902.2, 834.6, 767.0, 693.3, 619.6, 545.9, 499.8,
                453.7, 407.6, 379.0, 350.5, 322.0, 293.4, 264.9, 236.3,
                210.7,
            ],
            [
                734.5, 684.4, 634.2, 584.1, 539.4, 494.7, 450.0, 418.1,
                386.1, 354.1, 332.2, 310.4, 288.5, 266.6, 244.8, 222.9,
                203.2,
            ],
            [
                546.4, 518.9, 491.5, 464.0, 435.6, 407.3, 379.0, 352.8,
                326.6, 300.4, 285.8, 271.1, 256.4, 241.8, 227.1, 212.5,
                199.3,
            ],
            [
                406.1, 393.7, 381.3, 369.0, 350.9, 332.9, 314.9, 298.8,
                282.7, 266.6, 256.4, 246.2, 236.0, 225.8, 215.6, 205.4,
                196.3,
            ],
        ],
        # blocks deck, pump held up or down (DC, uA)
        i_up_t=[
            20.10, 20.10, 20.10, 20.09, 20.07, 20.05, 20.01, 19.97,
            19.91, 19.85, 19.76, 19.65, 19.49, 19.15, 17.52, 10.64,
            0.00,
        ],
        i_dn_t=[
            19.90, 19.92, 19.92, 19.92, 19.90, 19.87, 19.84, 19.79,
            19.72, 19.64, 19.56, 19.46, 19.37, 19.32, 19.30, 19.30,
            19.30,
        ],
        i_up_2t=[
            40.03, 40.02, 40.01, 39.99, 39.96, 39.91, 39.85, 39.76,
            39.65, 39.50, 39.31, 39.02, 38.49, 36.66, 29.20, 15.55,
            0.00,
        ],
        i_dn_2t=[
            39.64, 39.67, 39.68, 39.66, 39.63, 39.58, 39.51, 39.41,
            39.27, 39.11, 38.92, 38.69, 38.45, 38.28, 38.23, 38.21,
            38.21,
        ],
        # blocks deck: loop capacitor (pF), reset pulse (ps), leak (pA), flag windows (ps); lag
        # of a step from 0.3 to 0.6 V at code 2 in each band (ns); the line switched at every
        # point, so no stop point
        c_loop=0.4505,
        reset_pulse=91.1,
        leak=-3.102,
        lag_t=27.77,
        lag_2t=14.9,
        window_up=39.1,
        window_dn=39.1,
        stop_t=None,
        stop_2t=None,
    ),
}


def design_parameters(corner: str = "tt") -> LoopParameters:
    """Typed-in figures for benches that run without ngspice. The model rows never use them."""
    if corner not in TYPED:
        raise ModelError(f"no typed-in figures for corner {corner}")
    figures = TYPED[corner]
    ps, ua = 1e-12, 1e-6
    return LoopParameters(
        corner=corner,
        vdd=figures["vdd"],
        vc=np.array(figures["vc"]),
        delay_t=ps * np.array(figures["delay_t"]),
        delay_2t=ps * np.array(figures["delay_2t"]),
        i_up_t=ua * np.array(figures["i_up_t"]),
        i_dn_t=ua * np.array(figures["i_dn_t"]),
        i_up_2t=ua * np.array(figures["i_up_2t"]),
        i_dn_2t=ua * np.array(figures["i_dn_2t"]),
        c_loop=ps * figures["c_loop"],
        reset_pulse=ps * figures["reset_pulse"],
        leak=ps * figures["leak"],
        lag_t=1e-9 * figures["lag_t"],
        lag_2t=1e-9 * figures["lag_2t"],
        window_up=ps * figures["window_up"],
        window_dn=ps * figures["window_dn"],
        stop_t=figures["stop_t"],
        stop_2t=figures["stop_2t"],
    )
