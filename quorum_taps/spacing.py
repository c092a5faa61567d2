"""Ten-phase spacing, cell duty drift and input duty figures from the spacing bench."""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .line import chains
from .measure import MeasurementError, phase_spacing_error
from .waveform import WaveformError, crossings, high_intervals, read_wrdata

TAPS = [(f"c{k}p", f"c{k}n") for k in range(6)]
PHASES = [f"ph{k}" for k in range(10)]
VECTORS = ["time", "vc", "band", "vdd", "clk_in"] + [name for pair in TAPS for name in pair] + PHASES

RUN_FILE = "spacing_run_{}.txt"
SEGMENT_FILE = "spacing_segments.txt"
SEGMENT_HEADER = ["kind", "band", "fin", "shift", "run", "start", "stop"]
# windows, the band each runs in and its line delay in input periods
KINDS = {"main": ("t2", 2), "duty_hi": ("t2", 2), "duty_lo": ("t2", 2), "t_band": ("t", 1)}
NOMINAL_KINDS = tuple(KINDS)
SAMPLE_KINDS = ("main",)
# cell k drives phases k * STEP and k * STEP + 5, modulo 10
STEP = {"t": 2, "t2": 4}

# The deck holds VC where the line delay comes near its target, and the phases are then taken
# to the VC that brings it there exactly by scaling the line's share of each phase. That holds
# to a few tenths of a ps within 8% (a 5 ps cell mismatch scaled by 8% moves a phase 0.4 ps).
LINE_TOLERANCE = 0.08
# The bias still settles in the window. A line delay drifting at this rate bends the cells'
# delays along the line by under 0.2 ps, so the spacing figure stays within that of a settled
# line; the duty drift is taken with its rising and falling edges centred on the same time.
SETTLE_TOLERANCE = 15e-12

# the last input cycles of each segment
WINDOW_CYCLES = 8
VC_STEADY = 1e-3
HIGH_TIME_STEADY = 0.5e-12
PERIOD_STEADY = 0.01

# The duty windows hold VC, so only their high times are compared.
LEAST_DUTY_STEP = 5e-12

PS = 1e-12


class Segment(NamedTuple):
    kind: str
    band: str
    fin: float
    shift: float
    run: int  # number of the transient, and of its record file
    start: float
    stop: float


class Run(NamedTuple):
    period: float
    vc: float
    high_time: float
    line_delay: float
    scale: float
    drift: np.ndarray
    spacing: object


def read_segments(folder, kinds):
    path = Path(folder) / SEGMENT_FILE
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, so the run's windows are unknown")

    found = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        if not fields or (fields == SEGMENT_HEADER and not found):
            continue
        try:
            if (len(fields) != 7 or fields[0] not in KINDS or fields[1] != KINDS[fields[0]][0]
                    or not fields[4].isdigit()):
                raise ValueError
            fin, shift, start, stop = (float(fields[k]) for k in (2, 3, 5, 6))
            segment = Segment(fields[0], fields[1], fin, shift, int(fields[4]), start, stop)
        except ValueError:
            raise MeasurementError(
                f"{path}: line {number} is not 'kind band fin shift run start stop' of a known window: {text!r}"
            ) from None
        if not np.all(np.isfinite([fin, shift, start, stop])) or segment.fin <= 0 or segment.stop <= segment.start:
            raise MeasurementError(f"{path}: line {number} has an impossible frequency or time")
        if segment.kind in found:
            raise MeasurementError(f"{path}: the {segment.kind} window is listed twice")
        found[segment.kind] = segment
    missing = [kind for kind in kinds if kind not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} window")
    return found


def input_period(t, clock, level):
    rises = crossings(t, clock, level, "rise")
    if rises.size < 3:
        raise MeasurementError(f"clk_in has {rises.size} rising edges, too few for a period")
    periods = np.diff(rises)
    period = np.median(periods)
    if np.ptp(periods) > PERIOD_STEADY * period:
        raise MeasurementError("clk_in period changes within the window")
    return period


def input_high_time(t, clock, level):
    intervals = high_intervals(t, clock, level)
    whole = intervals[(intervals[:, 0] > t[0]) & (intervals[:, 1] < t[-1])]
    if whole.size == 0:
        raise MeasurementError("clk_in has no whole high pulse in the window")
    widths = whole[:, 1] - whole[:, 0]
    if np.ptp(widths) > HIGH_TIME_STEADY:
        raise MeasurementError("clk_in high time changes within the window")
    return float(widths.mean())


def window(data, segment):
    inside = (data["time"] >= segment.start) & (data["time"] <= segment.stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"the record holds no {segment.kind} window")
    return {name: values[inside] for name, values in data.items()}


def centred_drift(rises, falls):
    """Rising less falling delay of each cell, the falling edges weighted so that their mean time
    equals the rising edges' and a delay drifting linearly cancels."""
    inner = []
    for row in rises:
        before = falls[falls[:, 0] < row[0]]
        after = falls[falls[:, 0] > row[0]]
        if before.size and after.size:
            inner.append(row)
    if not inner:
        raise MeasurementError("no rising edge has a falling edge on either side")
    inner = np.array(inner)
    chosen = falls[(falls[:, 0] > falls[falls[:, 0] < inner[0, 0]][-1, 0] - 1e-15)
                   & (falls[:, 0] < falls[falls[:, 0] > inner[-1, 0]][0, 0] + 1e-15)]
    if len(chosen) != len(inner) + 1:
        raise MeasurementError("rising and falling edges do not alternate")
    weights = np.ones(len(chosen))
    weights[[0, -1]] = 0.5
    fall = (np.diff(chosen, axis=1) * weights[:, None]).sum(axis=0) / weights.sum()
    return np.diff(inner, axis=1).mean(axis=0) - fall


def read_run(data, segment, cycles):
    """Figures of one window. The spacing is that of the line brought to its target delay."""
    level = data["vdd"].mean() / 2
    t = data["time"]
    period = input_period(t, data["clk_in"], level)
    if abs(period * segment.fin - 1) > PERIOD_STEADY:
        raise MeasurementError(f"clk_in runs at {1e-6 / period:.2f} MHz, the deck says {segment.fin / 1e6:.2f} MHz")
    start = t[-1] - WINDOW_CYCLES * period
    if start < t[0] - 1e-15:
        raise MeasurementError(f"the window is shorter than {WINDOW_CYCLES} input cycles")
    data = {name: values[t >= start] for name, values in data.items()}
    t = data["time"]

    if np.ptp(data["vc"]) > VC_STEADY:
        raise MeasurementError("VC moves within the window")
    high_time = input_high_time(t, data["clk_in"], level)

    # line delay, its drift over the window and the cells' duty drift
    taps = [(data[p], data[n]) for p, n in TAPS]
    rises = chains(t, taps, "rise", t[0], t[-1], period)
    falls = chains(t, taps, "fall", t[0], t[-1], period)
    if len(rises) < 2 or len(falls) < 2:
        raise MeasurementError("fewer than two edges run through the line in the window")
    totals = rises[:, -1] - rises[:, 0]
    delay = float(totals.mean())
    target = cycles * period
    if abs(delay / target - 1) > LINE_TOLERANCE:
        raise MeasurementError(
            f"line delay {delay / PS:.2f} ps is {100 * (delay / target - 1):+.1f}% from {cycles} input "
            f"period(s), beyond {100 * LINE_TOLERANCE:.0f}%, so the deck's VC no longer fits the line"
        )
    half = len(totals) // 2
    moved = totals[-half:].mean() - totals[:half].mean()
    if abs(moved) > SETTLE_TOLERANCE:
        raise MeasurementError(f"line delay moves by {moved / PS:.2f} ps within the window")
    drift = centred_drift(rises, falls)

    # Scale each phase's share of the line, its lag behind c0 on the same edge, to the target.
    scale = target / delay
    lags = {}
    for k in range(5):
        lags["rise", k] = (rises[:, k] - rises[:, 0]).mean()
        lags["fall", k] = (falls[:, k] - falls[:, 0]).mean()
    correction = np.zeros(10)
    step = STEP[segment.band]
    for k in range(5):
        correction[(step * k) % 10] = (scale - 1) * lags["rise", k]
        correction[(step * k + 5) % 10] = (scale - 1) * lags["fall", k]

    edges = [crossings(t, data[phase], level, "rise") + correction[k] for k, phase in enumerate(PHASES)]
    spacing = phase_spacing_error(edges, period)
    return Run(period, float(data["vc"].mean()), high_time, delay, scale, drift, spacing)


def odd_offset(spacing, period):
    """Mean position of the odd phases less that of the even phases, from ph0."""
    positions = np.concatenate([[0.0], np.cumsum(spacing.deviations[:9] + period / 10)])
    return positions[1::2].mean() - positions[0::2].mean()


def duty_sensitivity(high, low):
    step = high.high_time - low.high_time
    if step < LEAST_DUTY_STEP:
        raise MeasurementError(
            f"the high-duty run is only {step / PS:.2f} ps longer high than the low-duty run"
        )
    return (odd_offset(high.spacing, high.period) - odd_offset(low.spacing, low.period)) / step


def figures(folder, nominal, problems=None):
    """Figures in print order. Without mismatch the T band and the duty windows are required.

    With a list for problems, a T band window that cannot be judged is noted there and its
    figures left out, so that the 2T band's are still printed.
    """
    folder = Path(folder)
    kinds = NOMINAL_KINDS if nominal else SAMPLE_KINDS
    segments = read_segments(folder, kinds)
    records = {}
    for run in sorted({segments[kind].run for kind in kinds}):
        name = RUN_FILE.format(run)
        records[run] = read_wrdata(folder / name, VECTORS)
        last = max(segments[kind].stop for kind in kinds if segments[kind].run == run)
        if records[run]["time"][-1] < last - 1e-10:
            raise MeasurementError(f"{name}: the record ends before its last window")

    runs = {}
    for kind in kinds:
        segment = segments[kind]
        name = RUN_FILE.format(segment.run)
        try:
            runs[kind] = read_run(window(records[segment.run], segment), segment, KINDS[kind][1])
        except MeasurementError as error:
            if kind != "t_band" or problems is None:
                raise MeasurementError(f"{name}, {kind} window: {error}") from None
            problems.append(f"{name}, {kind} window: {error}; the T band figures are left out")

    main = runs["main"]
    result = {
        "error_ps": main.spacing.worst / PS,
        "error_pair": main.spacing.pair,
        "cycles": main.spacing.cycles,
        "vc_v": main.vc,
        "line_delay_ps": main.line_delay / PS,
        "line_scale": main.scale,
        "clk_in_duty_ps": (main.high_time - main.period / 2) / PS,
    }
    for k, deviation in enumerate(main.spacing.deviations):
        result[f"pair{k}_ps"] = deviation / PS
    for k, drift in enumerate(main.drift, start=1):
        result[f"drift_cell{k}_ps"] = drift / PS
    worst = np.abs(main.drift).max()

    if nominal and "t_band" in runs:
        t_band = runs["t_band"]
        for k, drift in enumerate(t_band.drift, start=1):
            result[f"t_drift_cell{k}_ps"] = drift / PS
        result["t_vc_v"] = t_band.vc
        result["t_line_scale"] = t_band.scale
        result["t_error_ps"] = t_band.spacing.worst / PS
        worst = max(worst, np.abs(t_band.drift).max())
    result["spacing_drift_ps"] = worst / PS

    if nominal:
        result["odd_duty_sensitivity"] = duty_sensitivity(runs["duty_hi"], runs["duty_lo"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quorum_taps.spacing")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument(
        "--sample",
        action=argparse.BooleanOptionalAction,
        default=bool(os.environ.get("SIGNOFF_SEED")),
        help="a mismatch sample, which has the 2T band run alone (default: set when SIGNOFF_SEED is)",
    )
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")

    problems = []
    try:
        result = figures(args.folder, nominal=not args.sample, problems=problems)
    except (OSError, WaveformError, MeasurementError) as error:
        print(f"quorum_taps.spacing: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"quorum_taps.spacing: {problem}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
