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
        # model bench run at tt (build/model/model_tt), schematic, on the 40 and 50 uA pump and the
        # 1.25 pF loop capacitor: pump, capacitor, reset pulse, leak and windows from its blocks
        # deck, stop point from the run itself; line tables and lags from the table mode on the same
        # line circuits (build/logic2/table_tt2)
        vdd=1.8,
        vc=[0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8],
        # line decks at 400 MHz at 0.3, 0.6, 0.9, 1.2 V and VDD, interpolated onto the grid (ps),
        # rows codes 0 to 3
        delay_t=[
            [
                683.8, 660.7, 637.6, 614.6, 583.5, 552.4, 521.3, 496.7,
                472.1, 447.4, 417.3, 387.1, 356.9, 326.8, 296.6, 266.5,
            ],
            [
                463.1, 452.8, 442.5, 432.2, 414.5, 396.7, 378.9, 362.8,
                346.8, 330.7, 315.6, 300.4, 285.3, 270.1, 255.0, 239.8,
            ],
            [
                419.0, 409.7, 400.3, 391.0, 376.1, 361.2, 346.4, 332.2,
                318.1, 303.9, 292.3, 280.8, 269.2, 257.6, 246.0, 234.4,
            ],
            [
                366.3, 359.3, 352.3, 345.4, 333.2, 321.0, 308.9, 298.8,
                288.8, 278.8, 270.6, 262.4, 254.2, 246.0, 237.8, 229.6,
            ],
        ],
        delay_2t=[
            [
                956.4, 917.8, 879.3, 840.7, 767.0, 693.4, 619.7, 574.0,
                528.3, 482.6, 448.7, 414.8, 380.9, 347.0, 313.1, 279.2,
            ],
            [
                772.8, 735.5, 698.2, 660.9, 613.8, 566.7, 519.6, 487.0,
                454.3, 421.7, 396.3, 370.9, 345.5, 320.2, 294.8, 269.4,
            ],
            [
                607.4, 584.9, 562.4, 539.9, 508.0, 476.0, 444.0, 420.0,
                396.1, 372.1, 353.7, 335.2, 316.8, 298.4, 280.0, 261.6,
            ],
            [
                491.6, 478.1, 464.6, 451.1, 427.8, 404.5, 381.2, 364.6,
                348.0, 331.4, 318.5, 305.6, 292.7, 279.8, 267.0, 254.1,
            ],
        ],
        # blocks deck, pump held up or down (DC, uA)
        i_up_t=[
            51.73, 51.71, 51.70, 51.67, 51.62, 51.55, 51.45, 51.31,
            51.13, 50.89, 50.54, 49.90, 47.72, 39.09, 22.39, -0.01,
        ],
        i_dn_t=[
            51.45, 51.56, 51.62, 51.64, 51.60, 51.54, 51.43, 51.28,
            51.08, 50.83, 50.49, 49.96, 49.18, 48.59, 48.35, 48.25,
        ],
        i_up_2t=[
            40.12, 40.11, 40.10, 40.07, 40.04, 39.98, 39.91, 39.80,
            39.67, 39.50, 39.26, 38.85, 37.78, 32.66, 19.49, -0.01,
        ],
        i_dn_2t=[
            40.02, 40.07, 40.09, 40.08, 40.05, 40.00, 39.92, 39.80,
            39.64, 39.47, 39.24, 38.94, 38.60, 38.38, 38.29, 38.25,
        ],
        # blocks deck: loop capacitor (pF), reset pulse (ps), leak (pA), flag windows (ps); lag
        # of a step from 0.3 to 0.6 V at code 2 in each band (ns); stop point from the model bench
        c_loop=1.268,
        reset_pulse=112.5,
        leak=-2.953,
        lag_t=16.08,
        lag_2t=18.06,
        window_up=59.3,
        window_dn=59.3,
        stop_t=None,
        stop_2t=0.856,
    ),
    "ss": dict(
        # model bench run at ss (build/model/model_ss), schematic, on the 40 and 50 uA pump and the
        # 1.25 pF loop capacitor: pump, capacitor, reset pulse, leak and windows from its blocks
        # deck; the line switched at every point, so no stop point. Line tables and lags from the
        # table mode on the same line circuits, the T band from build/logic2/table_ss2 and the 2T
        # band from build/logic2/table_ss (the same 2T circuits, before the T-band code 0 leg)
        vdd=1.71,
        vc=[0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.71],
        # line decks at 400 MHz at 0.3, 0.6, 0.9, 1.2 V and VDD, interpolated onto the grid (ps),
        # rows codes 0 to 3
        delay_t=[
            [
                762.4, 743.6, 724.8, 706.0, 675.9, 645.7, 615.5, 583.5,
                551.5, 519.5, 486.4, 453.3, 420.2, 387.1, 350.7,
            ],
            [
                519.6, 510.6, 501.6, 492.6, 476.0, 459.4, 442.9, 425.4,
                407.9, 390.4, 374.9, 359.5, 344.0, 328.5, 311.5,
            ],
            [
                471.7, 464.7, 457.7, 450.8, 436.2, 421.7, 407.2, 393.0,
                378.7, 364.4, 352.7, 340.9, 329.1, 317.3, 304.3,
            ],
            [
                427.2, 420.8, 414.5, 408.2, 397.2, 386.3, 375.3, 364.2,
                353.2, 342.1, 333.5, 324.9, 316.3, 307.7, 298.2,
            ],
        ],
        delay_2t=[
            [
                904.5, 877.7, 851.0, 824.2, 772.4, 720.6, 668.8, 623.6,
                578.4, 533.2, 499.7, 466.2, 432.7, 399.3, 362.4,
            ],
            [
                767.4, 741.2, 715.0, 688.8, 651.4, 614.1, 576.7, 543.5,
                510.2, 477.0, 452.0, 427.0, 402.0, 377.0, 349.5,
            ],
            [
                642.5, 625.1, 607.7, 590.2, 562.4, 534.5, 506.7, 482.2,
                457.7, 433.2, 414.7, 396.2, 377.7, 359.1, 338.8,
            ],
            [
                546.6, 533.3, 520.0, 506.7, 488.3, 469.9, 451.5, 433.1,
                414.8, 396.4, 383.3, 370.3, 357.3, 344.2, 329.9,
            ],
        ],
        # blocks deck, pump held up or down (DC, uA)
        i_up_t=[
            53.82, 53.80, 53.77, 53.72, 53.65, 53.54, 53.38, 53.15,
            52.81, 52.18, 50.45, 45.00, 34.50, 19.88, -0.06,
        ],
        i_dn_t=[
            53.83, 53.99, 54.04, 54.03, 53.97, 53.86, 53.69, 53.45,
            53.10, 52.50, 51.06, 48.16, 45.74, 44.63, 44.18,
        ],
        i_up_2t=[
            41.96, 41.94, 41.92, 41.89, 41.83, 41.75, 41.64, 41.48,
            41.26, 40.90, 40.10, 37.30, 29.74, 17.56, -0.06,
        ],
        i_dn_2t=[
            42.03, 42.08, 42.09, 42.07, 42.01, 41.93, 41.81, 41.64,
            41.41, 41.07, 40.41, 39.00, 37.43, 36.62, 36.28,
        ],
        # blocks deck: loop capacitor (pF), reset pulse (ps), leak (pA), flag windows (ps); lag
        # of a step from 0.3 to 0.6 V at code 2 in each band (ns); stop point from the model bench
        c_loop=1.4242,
        reset_pulse=135.7,
        leak=63.833,
        lag_t=18.93,
        lag_2t=23.95,
        window_up=87.2,
        window_dn=87.2,
        stop_t=None,
        stop_2t=None,
    ),
    "ff": dict(
        # model bench run at ff (build/model/model_ff), schematic, on the 40 and 50 uA pump and the
        # 1.25 pF loop capacitor: pump, capacitor, reset pulse, leak and windows from its blocks
        # deck, stop point from the run itself (2T band at 546 MHz, code 0, 0.3 V). Line tables and
        # lags from the table mode on the same line circuits, the T band from
        # build/logic2/table_ff2 and the 2T band with its lag from build/model/table_ff_2t
        vdd=1.89,
        vc=[0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.89],
        # line decks at 400 MHz at 0.3, 0.6, 0.9, 1.2 V and VDD, interpolated onto the grid (ps),
        # rows codes 0 to 3
        delay_t=[
            [
                554.9, 529.2, 503.6, 477.9, 454.4, 430.9, 407.3, 388.2,
                369.1, 350.0, 328.0, 305.9, 283.9, 261.8, 239.8, 217.7,
                197.9,
            ],
            [
                372.3, 363.9, 355.5, 347.1, 331.9, 316.7, 301.6, 289.8,
                278.1, 266.4, 253.9, 241.4, 228.9, 216.4, 203.9, 191.4,
                180.1,
            ],
            [
                334.4, 326.5, 318.6, 310.7, 299.8, 289.0, 278.2, 266.5,
                254.8, 243.2, 233.8, 224.5, 215.1, 205.7, 196.4, 187.0,
                178.6,
            ],
            [
                294.9, 290.0, 285.0, 280.0, 268.5, 257.0, 245.5, 237.2,
                228.9, 220.6, 214.0, 207.4, 200.7, 194.1, 187.5, 180.9,
                175.0,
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
            52.38, 52.37, 52.35, 52.33, 52.29, 52.23, 52.14, 52.02,
            51.87, 51.69, 51.46, 51.15, 50.67, 49.50, 43.29, 24.75,
            -0.00,
        ],
        i_dn_t=[
            51.64, 51.73, 51.80, 51.83, 51.81, 51.75, 51.67, 51.55,
            51.38, 51.16, 50.92, 50.64, 50.29, 49.99, 49.86, 49.82,
            49.80,
        ],
        i_up_2t=[
            40.28, 40.28, 40.27, 40.25, 40.22, 40.17, 40.10, 40.01,
            39.90, 39.77, 39.60, 39.38, 39.05, 38.36, 35.07, 21.27,
            -0.00,
        ],
        i_dn_2t=[
            39.96, 40.01, 40.03, 40.03, 40.01, 39.97, 39.90, 39.81,
            39.68, 39.50, 39.33, 39.14, 38.95, 38.83, 38.79, 38.78,
            38.78,
        ],
        # blocks deck: loop capacitor (pF), reset pulse (ps), leak (pA), flag windows (ps); lag
        # of a step from 0.3 to 0.6 V at code 2 in each band (ns); stop point from the model bench
        c_loop=1.1204,
        reset_pulse=91.0,
        leak=-3.112,
        lag_t=17.63,
        lag_2t=14.9,
        window_up=37.7,
        window_dn=37.7,
        stop_t=None,
        stop_2t=1.315,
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
