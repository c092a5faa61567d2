"""Lock, static error, spacing and power from a closed-loop run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (
    MeasurementError,
    lock_point,
    phase_errors,
    phase_spacing_error,
    power,
    static_error,
    time_average,
)
from .waveform import WaveformError, crossings, high_intervals, read_wrdata

PHASES = [f"ph{k}" for k in range(10)]
VECTORS = ["time", "ref", "fed", "up", "dn", "up_wide", "dn_wide", "vc", "vdd", "vsup#branch"] + PHASES

TOLERANCE = 25e-12
HOLD = 100
FINAL_ERRORS = 20


def rising_edges(data, name):
    return crossings(data["time"], data[name] - 0.5 * data["vdd"], 0.0, "rise")


def median_period(edges, name):
    if edges.size < 3:
        raise MeasurementError(f"{name} has {edges.size} rising edges, too few for a period")
    return float(np.median(np.diff(edges)))


def flag_intervals(data):
    pieces = [
        high_intervals(data["time"], data[name] - 0.5 * data["vdd"], 0.0)
        for name in ("up_wide", "dn_wide")
    ]
    return np.vstack(pieces)


def analyse(data):
    t = data["time"]
    result = {}

    # periods
    phase_edges = [rising_edges(data, name) for name in PHASES]
    input_period = median_period(phase_edges[0], "ph0")
    ref = rising_edges(data, "ref")
    compare_period = median_period(ref, "ref")

    # comparisons from the first up or dn pulse
    pulses = np.concatenate([rising_edges(data, "up"), rising_edges(data, "dn")])
    if pulses.size == 0:
        raise MeasurementError("up and dn never rise, so the detector made no comparison")
    first = pulses.min()

    # The feedback edge of the first comparison comes a detector delay before its pulse.
    fed = rising_edges(data, "fed")
    fed = fed[fed >= first - 0.5 * compare_period]
    times, errors = phase_errors(ref, fed)

    n0 = lock_point(times, errors, flag_intervals(data), TOLERANCE, HOLD)
    result["locked"] = 0 if n0 is None else 1
    if n0 is None:
        result["final_error_ps"] = np.abs(errors[-FINAL_ERRORS:]).max() * 1e12
    else:
        result["lock_cycles"] = round((times[n0] - times[0]) / input_period)
        result["static_error_ps"] = static_error(errors[n0:]) * 1e12
        result["vc_lock"] = time_average(t, data["vc"], times[n0], times[-1])

        # whole input cycles between ph0 edges inside the locked span
        anchors = phase_edges[0][(phase_edges[0] >= times[n0]) & (phase_edges[0] <= times[-1])]
        if anchors.size < 2:
            raise MeasurementError("the locked span holds no whole input cycle")
        watts = power(t, data["vdd"], data["vsup#branch"], anchors[0], anchors[-1])
        result["power_mw"] = watts * 1e3
        spacing = phase_spacing_error(phase_edges, input_period, anchors[0], anchors[-1])
        result["spacing_error_ps"] = spacing.worst * 1e12

    result["compare_period_ps"] = compare_period * 1e12
    result["input_mhz"] = 1e-6 / input_period
    result["comparisons"] = errors.size
    return result, times, errors


def write_errors(path, times, errors):
    with open(path, "w") as table:
        table.write("time_ns,error_ps\n")
        for time, error in zip(times, errors):
            table.write(f"{time * 1e9:.6f},{error * 1e12:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quorum_taps.loop")
    parser.add_argument("bench", choices=["lock_t", "loop"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")
    folder = Path(args.folder)

    try:
        data = read_wrdata(folder / f"{args.bench}.txt", VECTORS)
        result, times, errors = analyse(data)
        write_errors(folder / f"{args.bench}_errors.csv", times, errors)
    except (OSError, WaveformError, MeasurementError) as error:
        print(f"quorum_taps.loop: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
