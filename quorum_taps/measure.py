"""Delay, gain, spacing, lock and power measurements on bench waveforms."""

from typing import NamedTuple

import numpy as np

from .waveform import differential_crossings

# VC read back from a table carries print rounding, so range checks allow this much.
VC_TOLERANCE = 1e-3


class MeasurementError(ValueError):
    pass


class CellDelays(NamedTuple):
    rise: np.ndarray
    fall: np.ndarray
    both: np.ndarray
    rise_edges: int
    fall_edges: int
    period: float


class SpacingError(NamedTuple):
    worst: float
    pair: int
    deviations: np.ndarray
    cycles: int


def edge_chains(t, taps, edge, start, period, stop=np.inf):
    """Crossing times of each tap-0 edge from start to stop followed down the line, one row a chain."""
    times = []
    for k, (vp, vn) in enumerate(taps):
        found = differential_crossings(t, vp, vn, edge)
        found = found[(found >= start) & (found <= stop)]
        if np.any(np.diff(found) < 0.5 * period):
            raise MeasurementError(f"tap c{k} has extra {edge} crossings (a glitch)")
        times.append(found)

    rows = []
    for t0 in times[0]:
        chain = [t0]
        for k in range(1, len(times)):
            later = times[k][times[k] > chain[-1]]
            if later.size == 0:
                break
            lag = later[0] - chain[-1]
            if lag >= period:
                raise MeasurementError(
                    f"tap c{k} lags c{k - 1} by over one input period; an edge is missing"
                )
            # A swapped tap adds half a period to the lag, which no cell that still
            # swings fully can reach.
            if lag >= 0.5 * period:
                raise MeasurementError(
                    f"tap c{k} lags c{k - 1} by over half an input period "
                    "(swapped polarity or a cell that does not switch)"
                )
            chain.append(later[0])
        if len(chain) == len(times):
            rows.append(chain)
    return np.array(rows).reshape(-1, len(times))


def _edge_chains(t, taps, edge, start, period):
    rows = edge_chains(t, taps, edge, start, period)
    if rows.shape[0] == 0:
        raise MeasurementError(f"no {edge} edge runs through every tap")
    return np.diff(rows, axis=1)


def cell_delays(t, taps, skip_cycles=2):
    if len(taps) != 6:
        raise MeasurementError(f"expected six taps c0..c5, got {len(taps)}")
    t = np.asarray(t, dtype=float)

    # input cycles from tap c0
    c0_rise = differential_crossings(t, *taps[0], "rise")
    if c0_rise.size < skip_cycles + 2:
        raise MeasurementError(
            f"tap c0 has {c0_rise.size} rising crossings, too few to skip {skip_cycles} cycles"
        )
    period = np.median(np.diff(c0_rise))
    start = c0_rise[skip_cycles]

    rise = _edge_chains(t, taps, "rise", start, period)
    fall = _edge_chains(t, taps, "fall", start, period)

    # Rise and fall weigh equally, since the record can end between them.
    return CellDelays(
        rise=rise.mean(axis=0),
        fall=fall.mean(axis=0),
        both=(rise.mean(axis=0) + fall.mean(axis=0)) / 2,
        rise_edges=len(rise),
        fall_edges=len(fall),
        period=float(period),
    )


def _check_grid(vc, values):
    vc = np.asarray(vc, dtype=float)
    values = np.asarray(values, dtype=float)
    if vc.ndim != 1 or vc.shape != values.shape or vc.size < 2:
        raise MeasurementError("VC and delay must be 1-D arrays of equal length, at least 2")
    if np.any(np.diff(vc) <= 0):
        raise MeasurementError("VC grid must be strictly increasing")
    return vc, values


def _delay_slope(vc, delay):
    vc, delay = _check_grid(vc, delay)
    slope = np.empty_like(delay)
    slope[1:-1] = (delay[2:] - delay[:-2]) / (vc[2:] - vc[:-2])
    slope[0] = (delay[1] - delay[0]) / (vc[1] - vc[0])
    slope[-1] = (delay[-1] - delay[-2]) / (vc[-1] - vc[-2])
    return slope


def delay_gain(vc, delay):
    return np.abs(_delay_slope(vc, delay))


def _check_covers(vc, lo, hi):
    if vc[0] > lo + VC_TOLERANCE or vc[-1] < hi - VC_TOLERANCE:
        raise MeasurementError(
            f"VC grid {vc[0]:.3f} to {vc[-1]:.3f} V does not cover {lo:.3f} to {hi:.3f} V"
        )


def gain_ratio(vc, delay, lo=0.3, hi=1.5):
    vc, delay = _check_grid(vc, delay)
    _check_covers(vc, lo, hi)
    slope = _delay_slope(vc, delay)

    inside = (vc >= lo - VC_TOLERANCE) & (vc <= hi + VC_TOLERANCE)
    slope = slope[inside]
    if slope.size < 2:
        raise MeasurementError(f"fewer than two VC points within {lo} to {hi} V")
    if np.any(slope == 0):
        raise MeasurementError("delay gain is zero at some VC point")
    if np.any(np.sign(slope) != np.sign(slope[0])):
        raise MeasurementError("delay gain changes sign over the range")

    gain = np.abs(slope)
    return gain.max() / gain.min()


BAND_CYCLES = {"T": 1, "2T": 2}


def band_reach(vc, cell_delay, vc_lo, vc_hi, band):
    if band not in BAND_CYCLES:
        raise ValueError(f"band must be T or 2T, not {band!r}")
    vc, cell_delay = _check_grid(vc, cell_delay)
    _check_covers(vc, vc_lo, vc_hi)
    if np.any(cell_delay <= 0):
        raise MeasurementError("cell delay must be positive")

    # The line holds five cells, so it spans 1 or 2 input periods at 5 cell delays.
    ends = np.interp([vc_lo, vc_hi], vc, cell_delay)
    inside = cell_delay[(vc > vc_lo) & (vc < vc_hi)]
    delays = np.concatenate([ends, inside])
    frequency = BAND_CYCLES[band] / (5 * delays)
    return frequency.min(), frequency.max()


def phase_spacing_error(edges, period, t_start=None, t_stop=None):
    if len(edges) != 10:
        raise MeasurementError(f"expected ten phases, got {len(edges)}")
    edges = [np.sort(np.asarray(e, dtype=float)) for e in edges]
    t_start = -np.inf if t_start is None else t_start
    t_stop = np.inf if t_stop is None else t_stop

    # cycles from ph0 to the next ph0
    anchors = edges[0][(edges[0] >= t_start) & (edges[0] <= t_stop)]
    if anchors.size < 2:
        raise MeasurementError("fewer than two ph0 edges in the window")

    spacings = []
    for begin, end in zip(anchors[:-1], anchors[1:]):
        cycle = [begin]
        for k in range(1, 10):
            inside = edges[k][(edges[k] >= begin) & (edges[k] < end)]
            if inside.size != 1:
                raise MeasurementError(
                    f"ph{k} has {inside.size} rising edges in the cycle at {begin:.4e} s"
                )
            if inside[0] <= cycle[-1]:
                raise MeasurementError(
                    f"ph{k} rises before ph{k - 1} in the cycle at {begin:.4e} s"
                )
            cycle.append(inside[0])
        cycle.append(end)
        spacings.append(np.diff(cycle))

    deviations = np.mean(spacings, axis=0) - period / 10
    pair = int(np.argmax(np.abs(deviations)))
    return SpacingError(abs(deviations[pair]), pair, deviations, len(spacings))


def first_comparison(ref_edges, fed_edges, up_rises, dn_rises):
    """Reference and feedback edge of the detector's first comparison.

    Both outputs of the tri-state detector pulse in every comparison, the lagging one for the
    reset pulse only, so each first pulse names the last edge of its own input before it.
    """
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    fed = np.sort(np.asarray(fed_edges, dtype=float))
    up = np.asarray(up_rises, dtype=float)
    dn = np.asarray(dn_rises, dtype=float)
    if up.size == 0 or dn.size == 0:
        raise MeasurementError("up or dn never rises, so the detector made no whole comparison")

    edges = []
    for name, inputs, pulse in (("reference", ref, up.min()), ("feedback", fed, dn.min())):
        before = inputs[inputs <= pulse]
        if before.size == 0:
            raise MeasurementError(
                f"the first detector pulse at {pulse * 1e9:.3f} ns has no {name} edge before it"
            )
        edges.append(before[-1])
    return tuple(edges)


def phase_errors(ref_edges, fed_edges, first=None):
    """Feedback minus reference edge time of each comparison.

    first is the (reference, feedback) pair of the first comparison, from which edges pair in
    arrival order, as the detector pairs them. An error beyond half a compare period is refused,
    because it means a lost edge or a lost pairing, except for feedback-first errors of up to a
    whole period before the error first comes inside half a period. Without first, each feedback edge pairs with
    the nearest reference edge, which reads a lag beyond half a compare period as a lead.
    """
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    fed = np.sort(np.asarray(fed_edges, dtype=float))
    if ref.size == 0 or fed.size == 0:
        raise MeasurementError("phase errors need reference and feedback edges")

    if first is None:
        after = np.minimum(np.searchsorted(ref, fed), ref.size - 1)
        before = np.maximum(after - 1, 0)
        nearest = np.where(
            np.abs(fed - ref[before]) <= np.abs(fed - ref[after]), before, after
        )
        return fed, fed - ref[nearest]

    # arrival order from the first comparison
    if ref.size < 2:
        raise MeasurementError("phase errors need two reference edges for the compare period")
    period = float(np.median(np.diff(ref)))
    ref = ref[ref >= first[0]]
    fed = fed[fed >= first[1]]
    count = min(ref.size, fed.size)
    if count == 0:
        raise MeasurementError("no reference or feedback edge from the first comparison on")
    times = fed[:count]
    errors = times - ref[:count]

    # The start from the feedback side pairs the first feedback edge with a reference edge up
    # to 1.5 input periods later, so a feedback-first error may exceed half a compare period
    # until the error first comes inside it. A full period early, or a reference-first error
    # beyond half a period, is a lost edge or pairing.
    inside = np.flatnonzero(np.abs(errors) <= 0.5 * period)
    settled = inside[0] if inside.size else count
    limit = np.full(count, 0.5 * period)
    limit[:settled] = np.where(errors[:settled] < 0, period, 0.5 * period)
    beyond = np.flatnonzero(np.abs(errors) > limit)
    if beyond.size:
        n = beyond[0]
        share = "a whole" if limit[n] == period else "half the"
        raise MeasurementError(
            f"comparison {n} at {times[n] * 1e9:.3f} ns has an error of {errors[n] * 1e12:.1f} ps,"
            f" beyond {share} {period * 1e12:.1f} ps compare period (a lost edge or pairing)"
        )
    return times, errors


def lock_point(times, errors, flag_times=(), tolerance=25e-12, hold=100, end=None):
    """flag_times holds (start, stop) pairs during which up_wide or dn_wide is high.

    The lock must last to end (the end of the record), so any later flag or missing
    comparison counts against it.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise MeasurementError("times and errors must be 1-D arrays of equal length")
    if times.size < max(hold, 2):
        return None
    flags = np.asarray(flag_times, dtype=float).reshape(-1, 2)
    period = np.median(np.diff(times))

    # A lock cannot span a missing comparison, nor end before the record does.
    bad = np.abs(errors) > tolerance
    bad[:-1] |= np.diff(times) > 1.5 * period
    if end is not None and end - times[-1] > 1.5 * period:
        return None

    # Only an index past the last bad comparison can hold to the end.
    outside = np.flatnonzero(bad)
    first = outside[-1] + 1 if outside.size else 0

    # Each comparison owns half a compare period either side of its edge.
    half = 0.5 * period
    span_stop = times[-1] + half if end is None else max(end, times[-1] + half)
    for n0 in range(first, times.size - hold + 1):
        span_start = times[n0] - half
        overlap = (flags[:, 0] <= span_stop) & (flags[:, 1] >= span_start)
        if not np.any(overlap):
            return n0
    return None


def overshoot(errors):
    """Start error, and the largest excursion past zero against it as a fraction of its size."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise MeasurementError("overshoot needs at least two comparisons")
    start = errors[0]
    if start == 0:
        raise MeasurementError("the first comparison has no error to overshoot")
    beyond = -np.sign(start) * errors
    return start, max(beyond.max(), 0.0) / abs(start)


def static_error(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasurementError("no errors to average")
    return abs(errors.mean())


def time_average(t, v, t0, t1):
    t = np.asarray(t, dtype=float)
    v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
    if not t1 > t0:
        raise MeasurementError(f"empty window {t0:.4e} to {t1:.4e} s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(
            f"window {t0:.4e} to {t1:.4e} s is outside the record {t[0]:.4e} to {t[-1]:.4e} s"
        )
    inside = (t > t0) & (t < t1)
    grid = np.concatenate([[t0], t[inside], [t1]])
    values = np.interp(grid, t, v)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return area / (t1 - t0)


def power(t, vdd, isupply, t0, t1):
    # ngspice reports a source that delivers power with a negative branch current
    t = np.asarray(t, dtype=float)
    delivered = -np.asarray(vdd, dtype=float) * np.asarray(isupply, dtype=float)
    return time_average(t, np.broadcast_to(delivered, t.shape), t0, t1)


def duty_error(rises, falls, t0=-np.inf, t1=np.inf, cycles=None):
    """Mean high time minus half the period, over whole cycles from t0 to t1.

    With cycles given, only the last that many cycles of the window count.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    rises = rises[(rises >= t0) & (rises <= t1)]
    if cycles is not None:
        if rises.size < cycles + 1:
            raise MeasurementError(f"{rises.size} rising edges, too few for {cycles} whole cycles")
        rises = rises[-(cycles + 1):]
    if rises.size < 2:
        raise MeasurementError("duty needs at least one whole cycle")

    high = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in the cycle at {begin:.4e} s")
        high.append(inside[0] - begin)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return np.mean(high) - period / 2


def held_level(t, v, level, t0, t1):
    """1 or 0 when v stays above or below level from t0 to t1."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) - np.broadcast_to(np.asarray(level, dtype=float), t.shape)
    if not t1 > t0 or t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(f"window {t0:.4e} to {t1:.4e} s is not inside the record")
    inside = (t > t0) & (t < t1)
    values = np.concatenate([np.interp([t0, t1], t, above), above[inside]])
    if np.all(values > 0):
        return 1
    if np.all(values < 0):
        return 0
    raise MeasurementError(f"level changes between {t0:.4e} and {t1:.4e} s")


def edge_jitter(edges, skip=5, minimum=10):
    """Peak-to-peak deviation of edge times from their least-squares line, first edges dropped."""
    edges = np.sort(np.asarray(edges, dtype=float))[skip:]
    if edges.size < minimum:
        raise MeasurementError(f"{edges.size} edges after the first {skip}, fewer than {minimum}")
    steps = np.diff(edges)
    if np.any(steps > 1.5 * np.median(steps)):
        raise MeasurementError(f"an edge is missing after {edges[np.argmax(steps)]:.4e} s")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    deviation = edges - (offset + slope * index)
    return deviation.max() - deviation.min()


def worst_jitter(phase_edges, skip=5, minimum=10):
    """Worst edge jitter over the phases, and the phase that has it."""
    if len(phase_edges) == 0:
        raise MeasurementError("no phases to measure")
    jitter = [edge_jitter(edges, skip, minimum) for edges in phase_edges]
    worst = int(np.argmax(jitter))
    return jitter[worst], worst
