"""Ten-phase spacing, cell duty drift and input duty figures from the spacing bench."""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .measure import MeasurementError, cell_delays, phase_spacing_error
from .waveform import WaveformError, crossings, high_intervals, read_wrdata

TAPS = [(f"c{k}p", f"c{k}n") for k in range(6)]
PHASES = [f"ph{k}" for k in range(10)]
VECTORS = ["time", "vc", "vdd", "clk_in"] + [name for pair in TAPS for name in pair] + PHASES

# run files and the line delay, in input periods, that the deck searched for
SPACING_RUN = ("spacing_t2.txt", 2)
T_BAND_RUN = ("spacing_t.txt", 1)
DUTY_RUNS = ("spacing_duty_hi.txt", "spacing_duty_lo.txt")

# The deck stops its search at 0.5 ps on a delay extrapolated from a settling bias. We
# allow 1.5 ps here, where the line delay is the mean over the window, and ask that it
# moves less than 0.5 ps between the two halves of the window.
LINE_TOLERANCE = 1.5e-12
SETTLE_TOLERANCE = 0.5e-12

# the last input cycles of each record, after VC and the input last changed
WINDOW_CYCLES = 8
VC_STEADY = 1e-3
HIGH_TIME_STEADY = 0.5e-12

# Each duty run has VC searched again, as in lock, so only their high times are compared.
LEAST_DUTY_STEP = 5e-12

PS = 1e-12


class Run(NamedTuple):
    period: float
    vc: float
    high_time: float
    line_delay: float
    drift: np.ndarray
    spacing: object


def input_period(t, clock, level):
    rises = crossings(t, clock, level, "rise")
    if rises.size < 3:
        raise MeasurementError(f"clk_in has {rises.size} rising edges, too few for a period")
    periods = np.diff(rises)
    period = np.median(periods)
    if np.ptp(periods) > 0.01 * period:
        raise MeasurementError("clk_in period changes within the record")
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


def window(data, period):
    t = data["time"]
    start = t[-1] - WINDOW_CYCLES * period
    if start <= t[0]:
        raise MeasurementError(f"the record is shorter than {WINDOW_CYCLES} input cycles")
    inside = t >= start
    return {name: values[inside] for name, values in data.items()}, start + 0.5 * (t[-1] - start)


def line_delay(t, taps):
    return cell_delays(t, taps, skip_cycles=0).rise.sum()


def read_run(path, cycles):
    data = read_wrdata(path, VECTORS)
    level = data["vdd"].mean() / 2
    period = input_period(data["time"], data["clk_in"], level)
    data, middle = window(data, period)
    t = data["time"]
    name = Path(path).name

    if np.ptp(data["vc"]) > VC_STEADY:
        raise MeasurementError(f"{name}: VC moves within the window")
    high_time = input_high_time(t, data["clk_in"], level)

    # line delay and duty drift of cells 1 to 5
    taps = [(data[p], data[n]) for p, n in TAPS]
    cells = cell_delays(t, taps, skip_cycles=0)
    delay = cells.rise.sum()
    if abs(delay - cycles * period) > LINE_TOLERANCE:
        raise MeasurementError(
            f"{name}: line delay {delay / PS:.2f} ps is not {cycles} input "
            f"period(s) ({cycles * period / PS:.2f} ps), so VC was not found"
        )
    first = t <= middle
    halves = [line_delay(t[part], [(p[part], n[part]) for p, n in taps]) for part in (first, ~first)]
    if abs(halves[1] - halves[0]) > SETTLE_TOLERANCE:
        raise MeasurementError(
            f"{name}: line delay moves by {(halves[1] - halves[0]) / PS:.2f} ps within the window"
        )

    edges = [crossings(t, data[phase], level, "rise") for phase in PHASES]
    spacing = phase_spacing_error(edges, period)
    return Run(period, float(data["vc"].mean()), high_time, delay, cells.rise - cells.fall, spacing)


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


def figures(folder, nominal):
    """Figures in print order. Without mismatch the T band and the duty runs are required."""
    folder = Path(folder)
    name, cycles = SPACING_RUN
    main = read_run(folder / name, cycles)

    result = {
        "error_ps": main.spacing.worst / PS,
        "error_pair": main.spacing.pair,
        "cycles": main.spacing.cycles,
        "vc_v": main.vc,
        "line_delay_ps": main.line_delay / PS,
        "clk_in_duty_ps": (main.high_time - main.period / 2) / PS,
    }
    for k, deviation in enumerate(main.spacing.deviations):
        result[f"pair{k}_ps"] = deviation / PS
    for k, drift in enumerate(main.drift, start=1):
        result[f"drift_cell{k}_ps"] = drift / PS
    worst = np.abs(main.drift).max()

    name, cycles = T_BAND_RUN
    if nominal:
        t_band = read_run(folder / name, cycles)
        for k, drift in enumerate(t_band.drift, start=1):
            result[f"t_drift_cell{k}_ps"] = drift / PS
        result["t_vc_v"] = t_band.vc
        worst = max(worst, np.abs(t_band.drift).max())
    result["spacing_drift_ps"] = worst / PS

    if nominal:
        high, low = (read_run(folder / name, SPACING_RUN[1]) for name in DUTY_RUNS)
        result["odd_duty_sensitivity"] = duty_sensitivity(high, low)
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

    try:
        result = figures(args.folder, nominal=not args.sample)
    except (OSError, WaveformError, MeasurementError) as error:
        print(f"quorum_taps.spacing: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
