"""Lock, static error, spacing, power and supply jitter from the closed-loop runs."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import (
    MeasurementError,
    duty_error,
    first_comparison,
    lock_point,
    overshoot,
    phase_errors,
    phase_spacing_error,
    power,
    static_error,
    time_average,
    worst_jitter,
)
from .waveform import WaveformError, crossings, high_intervals, read_wrdata

PHASES = [f"ph{k}" for k in range(10)]
VECTORS = [
    "time", "ref", "fed", "up", "dn", "up_wide", "dn_wide", "vc", "vdd", "vsup#branch",
] + PHASES + ["clk_in", "harm"]
RIPPLE_VECTORS = ["time", "vdd"] + PHASES
# The ripple run writes the loop node as it is named inside the IP.
RIPPLE_VC = ("vc", "xdll.vc")

TOLERANCE = 25e-12
HOLD = 100
FINAL_ERRORS = 20
DUTY_CYCLES = 20
RIPPLE_SKIP = 5
RIPPLE_PERIOD = 20e-9

# Compare period in input periods, and the harmonic sample in a true lock (c2 against c0's edge).
BAND_CYCLES = {"t": 1, "2t": 2}
HARMONIC_LEVEL = {"t": 0, "2t": 1}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TIME = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(f|p|n|u|m|)s?$")


def spice_time(text):
    match = TIME.match(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time such as 400n or 4e-7")
    value = float(match.group(1)) * SUFFIXES[match.group(2)]
    if value <= 0:
        raise argparse.ArgumentTypeError(f"stop time {text!r} must be positive")
    return value


def bench_name(text):
    if not re.fullmatch(r"[a-z][a-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a bench name")
    return text


def rising_edges(data, name):
    return crossings(data["time"], data[name] - 0.5 * data["vdd"], 0.0, "rise")


def falling_edges(data, name):
    return crossings(data["time"], data[name] - 0.5 * data["vdd"], 0.0, "fall")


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


def check_record(t, stop, name):
    # ngspice ends a finished run on its stop time, so a short record means the run broke off.
    if t[-1] < stop * (1 - 1e-6):
        raise MeasurementError(
            f"{name} ends at {t[-1] * 1e9:.3f} ns, before the stop time {stop * 1e9:.3f} ns"
        )


def up_to(data, stop):
    """The record up to stop, with the first sample at or past it."""
    t = data["time"]
    end = int(np.searchsorted(t, stop * (1 - 1e-6))) + 1
    return {name: values[:end] for name, values in data.items()}


def harmonic_level(data, t0):
    """1 or 0 when the harmonic sample holds high or low from t0 to the end, None when it changes."""
    t = data["time"]
    above = data["harm"] - 0.5 * data["vdd"]
    values = np.concatenate([np.interp([t0], t, above), above[t > t0]])
    if np.all(values > 0):
        return 1
    if np.all(values < 0):
        return 0
    return None


def analyse(data, stop, band):
    check_record(data["time"], stop, "the record")
    # The loop bench runs on into its ripple window, which is judged apart.
    data = up_to(data, stop)
    t = data["time"]
    result = {}

    # periods
    phase_edges = [rising_edges(data, name) for name in PHASES]
    input_period = median_period(phase_edges[0], "ph0")
    ref = rising_edges(data, "ref")
    compare_period = median_period(ref, "ref")
    cycles = compare_period / input_period
    if abs(cycles - BAND_CYCLES[band]) > 0.1:
        raise MeasurementError(
            f"the reference period is {cycles:.2f} input periods, not {BAND_CYCLES[band]} as in the {band.upper()} band"
        )

    # comparisons in arrival order from the detector's first pulse
    up = rising_edges(data, "up")
    dn = rising_edges(data, "dn")
    if up.size == 0 and dn.size == 0:
        raise MeasurementError("up and dn never rise, so the detector made no comparison")
    fed = rising_edges(data, "fed")
    times, errors = phase_errors(ref, fed, first_comparison(ref, fed, up, dn))

    start_error, over = overshoot(errors)
    n0 = lock_point(times, errors, flag_intervals(data), TOLERANCE, HOLD, end=t[-1])
    result["start_error_ps"] = start_error * 1e12
    result["overshoot_pct"] = over * 100

    # A settled error at the wrong multiple of the input period is no lock.
    if n0 is not None:
        level = harmonic_level(data, times[n0])
        if level is not None:
            result["harm_in_lock"] = level
        if level != HARMONIC_LEVEL[band]:
            reading = {None: "changes", 0: "reads low", 1: "reads high"}[level]
            expected = "high" if HARMONIC_LEVEL[band] else "low"
            print(
                f"quorum_taps.loop: the error settles at {times[n0] * 1e9:.3f} ns, but the harmonic"
                f" sample {reading} there, where a lock in the {band.upper()} band reads {expected}",
                file=sys.stderr,
            )
            n0 = None
    result["locked"] = 0 if n0 is None else 1

    clock_rises = rising_edges(data, "clk_in")
    clock_falls = falling_edges(data, "clk_in")
    if n0 is None:
        result["final_error_ps"] = np.abs(errors[-FINAL_ERRORS:]).max() * 1e12
        duty = duty_error(clock_rises, clock_falls, cycles=DUTY_CYCLES)
    else:
        result["lock_cycles"] = round((times[n0] - times[0]) / input_period)
        result["static_error_ps"] = static_error(errors[n0:]) * 1e12
        result["vc_lock"] = time_average(t, data["vc"], times[n0], t[-1])

        # whole input cycles between ph0 edges inside the locked span
        anchors = phase_edges[0][phase_edges[0] >= times[n0]]
        if anchors.size < 2:
            raise MeasurementError("the locked span holds no whole input cycle")
        if t[-1] - anchors[-1] > 1.5 * input_period:
            raise MeasurementError(f"ph0 stops at {anchors[-1] * 1e9:.3f} ns inside the locked span")
        watts = power(t, data["vdd"], data["vsup#branch"], anchors[0], anchors[-1])
        result["power_mw"] = watts * 1e3
        spacing = phase_spacing_error(phase_edges, input_period, anchors[0], anchors[-1])
        result["spacing_error_ps"] = spacing.worst * 1e12
        duty = duty_error(clock_rises, clock_falls, times[n0], t[-1])

    result["clk_in_duty_ps"] = duty * 1e12
    result["compare_period_ps"] = compare_period * 1e12
    result["input_mhz"] = 1e-6 / input_period
    result["comparisons"] = errors.size
    return result, times, errors


def analyse_ripple(data, stop, start, lock_stop):
    t = data["time"]
    check_record(t, stop, "the ripple run")
    # The ripple record starts with the acquisition, which the lock run judges.
    if start < lock_stop:
        raise MeasurementError(
            f"the ripple run is judged from {start * 1e9:.3f} ns, before the lock run stops at {lock_stop * 1e9:.3f} ns"
        )
    if stop - start < RIPPLE_PERIOD:
        raise MeasurementError(
            f"the ripple run is judged from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, under one ripple period"
        )
    result = {}
    vc = [data[name] for name in RIPPLE_VC if name in data]
    if len(vc) != 1:
        raise MeasurementError(f"the ripple run needs exactly one of the vectors {', '.join(RIPPLE_VC)}")

    edges = [rising_edges(data, name) for name in PHASES]
    edges = [phase[phase >= start] for phase in edges]
    for name, phase in zip(PHASES, edges):
        if phase.size < 3:
            raise MeasurementError(f"{name} has {phase.size} rising edges in the ripple run")
        if t[-1] - phase[-1] > 1.5 * np.median(np.diff(phase)):
            raise MeasurementError(f"{name} stops at {phase[-1] * 1e9:.3f} ns in the ripple run")
    try:
        jitter, worst = worst_jitter(edges, RIPPLE_SKIP)
    except MeasurementError as error:
        raise MeasurementError(f"ripple run: {error}") from None

    result["ripple_jitter_pp_ps"] = jitter * 1e12
    result["ripple_worst_phase"] = worst
    result["ripple_vc_start"] = float(np.interp(start, t, vc[0]))
    return result


def write_errors(path, times, errors):
    with open(path, "w") as table:
        table.write("time_ns,error_ps\n")
        for time, error in zip(times, errors):
            table.write(f"{time * 1e9:.6f},{error * 1e12:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quorum_taps.loop")
    parser.add_argument("bench", type=bench_name, help="the bench, whose record is <bench>.txt")
    parser.add_argument("--band", choices=sorted(BAND_CYCLES), required=True, help="t or 2t, the band the bench runs in")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop", type=spice_time, required=True, help="the deck's tran stop time")
    parser.add_argument("--ripple-stop", type=spice_time, help="stop time of the loop bench's ripple run")
    parser.add_argument("--ripple-from", type=spice_time, help="first time judged in the ripple run")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")
    ripple = [args.ripple_stop, args.ripple_from]
    if args.bench == "loop" and None in ripple:
        parser.error("the loop bench needs --ripple-stop and --ripple-from")
    if args.bench != "loop" and ripple != [None, None]:
        parser.error("--ripple-stop and --ripple-from go with the loop bench only")
    folder = Path(args.folder)

    try:
        data = read_wrdata(folder / f"{args.bench}.txt", VECTORS)
        result, times, errors = analyse(data, args.stop, args.band)
        if args.bench == "loop":
            ripple = read_wrdata(folder / "loop_ripple.txt", RIPPLE_VECTORS)
            ripple = analyse_ripple(ripple, args.ripple_stop, args.ripple_from, args.stop)
            # Supply jitter is judged in lock, so a ripple run started from an unlocked VC
            # gives no jitter figure.
            if not result["locked"]:
                del ripple["ripple_jitter_pp_ps"], ripple["ripple_worst_phase"]
                print("quorum_taps.loop: no ripple_jitter_pp_ps, the acquisition did not lock", file=sys.stderr)
            result.update(ripple)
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
