"""Model rows from this corner's block decks, and the model against the transistor loop."""

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks
from .measure import MeasurementError, phase_errors
from .model import (
    CELLS,
    CODES,
    NOMINAL_CODE,
    ModelError,
    acquire,
    delay_curve,
    gain_at_overshoot,
    loop_gain,
    lock_cycles,
    lock_vc,
    measured,
    overshoot_pct,
    settle_time,
)
from .waveform import WaveformError, crossings, read_wrdata

EDGES = [
    ("t_400", 400e6, False),
    ("t_574", 574e6, False),
    ("t2_546", 546e6, True),
    ("t2_800", 800e6, True),
]
# count = 0.32 f (MHz); the first count of each code above code 0 or 1, per band
CODE_COUNTS = {False: (None, 0, 142, 170), True: (0, 195, 222, 245)}
ACQUIRE_CYCLES = 2000
OVERSHOOT_AIM = 10.0
FAILURES = (blocks.BlockError, MeasurementError, ModelError, WaveformError, FileNotFoundError)


def figure(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    * {note}" if note else ""))


def save_parameters(parameters, path):
    record = {
        key: (value.tolist() if isinstance(value, np.ndarray) else value)
        for key, value in vars(parameters).items()
        if key != "sources"
    }
    path.write_text(json.dumps(record, indent=1))


def worst(values):
    """Largest of the figures, or None when any of them is missing."""
    values = list(values)
    if not values or any(value is None for value in values):
        return None
    return max(values)


def control_code(fin_hz, band):
    """Range code the control block picks from the frequency count."""
    count = math.floor(0.32 * fin_hz / 1e6)
    firsts = CODE_COUNTS[band]
    return max(code for code, first in enumerate(firsts) if first is not None and count >= first)


def edge_plan():
    """Codes the control block picks at the band edges, by band, with the 2T band's code for the
    T band's top edge, where the control block falls back to the 2T band."""
    plan = {0: set(), 1: set()}
    for _, fin, band in EDGES:
        plan[int(band)].add(control_code(fin, band))
        if not band and fin >= 546e6:
            plan[1].add(control_code(fin, True))
    return plan


def reach_hz(parameters, band, code):
    """Lowest and highest input frequency the line can lock to at this code."""
    curve = delay_curve(parameters, band, code)
    periods = 2 if band else 1
    return periods / (CELLS * curve.max()), periods / (CELLS * curve.min())


def edge_code(parameters, fin_hz, band, fetch=None):
    """The control block's code for this frequency, stepped towards the frequency while the line
    cannot lock there, as the VC comparators would; None if no code reaches it.

    A code that the search reaches but the bench has not measured is measured through
    fetch(band, code); without fetch it is an error.
    """
    code = control_code(fin_hz, band)
    seen = set()
    while 0 <= code < CODES and code not in seen:
        seen.add(code)
        if not measured(parameters, band, code):
            if fetch is None:
                name = "2T" if band else "T"
                raise ModelError(f"code {code} is not measured in the {name} band")
            fetch(int(band), code)
        _, high = reach_hz(parameters, band, code)
        if lock_vc(parameters, fin_hz, band, code) is not None:
            return code
        code += 1 if fin_hz > high else -1
    return None


def edge_figures(parameters, label, fin, band, code):
    """Gain, bandwidth, overshoot and lock time of one start-up; returns (lock, overshoot, bw)."""
    gain = loop_gain(parameters, fin, band, code)
    times, errors, _ = acquire(parameters, fin, band, code, cycles=ACQUIRE_CYCLES)
    cycles = lock_cycles(times, errors, fin)
    overshoot = overshoot_pct(errors)
    ratio = blocks.edge_bandwidth(parameters, fin, band, code)
    cap = gain_at_overshoot(parameters, fin, band, code, OVERSHOOT_AIM, ACQUIRE_CYCLES)
    figure(f"gain_{label}", gain)
    figure(f"bw_ratio_{label}", ratio)
    figure(f"overshoot_pct_{label}", overshoot)
    if cap is None:
        print(
            f"edge {label}: no G from 1/16 to 16 times the design's overshoots by"
            f" {OVERSHOOT_AIM:g}%"
        )
    else:
        side = "under" if gain < cap else "over"
        note = f"G where the overshoot reaches {OVERSHOOT_AIM:g}%, the design's is {side} it"
        figure(f"gain_cap_{label}", cap, note)
    if cycles is None:
        print(f"edge {label}: no lock within {ACQUIRE_CYCLES} input cycles")
    else:
        figure(f"lock_cycles_{label}", cycles)
    return cycles, overshoot, ratio


def model_figures(parameters, fetch=None):
    """Lock time, overshoot, G and bandwidth at each band edge at the control block's code."""
    locks, overshoots, ratios = [], [], []
    unreached = []
    for label, fin, band in EDGES:
        code = edge_code(parameters, fin, band, fetch)
        picked = control_code(fin, band)
        if code is None:
            unreached.append((label, fin, band))
            codes = [k for k in range(CODES) if measured(parameters, band, k)]
            highest = max(reach_hz(parameters, band, k)[1] for k in codes)
            lowest = min(reach_hz(parameters, band, k)[0] for k in codes)
            print(
                f"edge {label}: no code reaches {fin / 1e6:.0f} MHz in the"
                f" {'2T' if band else 'T'} band at this corner; the band reaches"
                f" {lowest / 1e6:.0f} to {highest / 1e6:.0f} MHz over the codes measured"
                f" ({', '.join(str(k) for k in codes)})"
            )
            locks.append(None)
            overshoots.append(None)
            ratios.append(None)
            continue
        note = "" if code == picked else f", the line cannot lock at code {picked}"
        print(f"edge {label}: code {code}{note}")
        cycles, overshoot, ratio = edge_figures(parameters, label, fin, band, code)
        locks.append(cycles)
        overshoots.append(overshoot)
        ratios.append(ratio)

    # where the T band cannot reach its top edge the control block falls back to the 2T band
    for label, fin, band in unreached:
        if band or fin < 546e6:
            continue
        code = edge_code(parameters, fin, True, fetch)
        if code is None:
            print(f"edge {label}: the 2T band cannot lock at {fin / 1e6:.0f} MHz either")
            continue
        print(f"edge {label}: locked in the 2T band at code {code} instead, as a separate figure")
        edge_figures(parameters, f"{label}_in_2t", fin, True, code)

    if worst(locks) is None:
        print("lock_cycles not printed: not every band edge locks in its own band")
    else:
        figure("lock_cycles", worst(locks), "worst of the four band edges")
    if worst(overshoots) is None:
        print("overshoot_pct not printed: not every band edge can be reached")
    else:
        figure("overshoot_pct", worst(overshoots))
    if worst(ratios) is None:
        print("bw_ratio not printed: not every band edge can be reached")
    else:
        figure("bw_ratio", worst(ratios), "worst of the four band edges")


def parameter_figures(parameters):
    figure("lag_ns", parameters.lag * 1e9)
    figure("reset_pulse_ps", parameters.reset_pulse * 1e12)
    figure("c_loop_pf", parameters.c_loop * 1e12)
    figure("leak_na", parameters.leak * 1e9)
    for band, name in ((False, "t"), (True, "2t")):
        for code in range(CODES):
            try:
                curve = delay_curve(parameters, band, code)
            except ModelError:
                continue
            figure(f"delay_{name}_code{code}_min_ps", curve.min() * 1e12)
            figure(f"delay_{name}_code{code}_max_ps", curve.max() * 1e12)
    figure("i_up_t_ua", float(np.median(parameters.i_up_t)) * 1e6)
    figure("i_up_2t_ua", float(np.median(parameters.i_up_2t)) * 1e6)


def run_model(corner, every_code=False):
    # Only the codes that the control block picks at the band edges are measured, to hold the
    # bench's CPU time; a code that the search steps to is measured when it is reached.
    parameters, cpu = blocks.measure(corner, plan=None if every_code else edge_plan())

    def fetch(band, code):
        name = "2T" if band else "T"
        print(f"code {code} measured in the {name} band, since the search reached it")
        cpu[f"line_{band}_{code}"] = blocks.add_code(corner, parameters, band, code)

    save_parameters(parameters, corner.directory / "loop_parameters.json")
    model_figures(parameters, fetch)
    parameter_figures(parameters)

    # A line that cannot reach the jitter point leaves the row unprinted. A failed deck stops the
    # bench.
    code = edge_code(parameters, 800e6, True, fetch)
    try:
        if code is None:
            raise ModelError("no code reaches 800 MHz in the 2T band")
        print(f"rj at 800 MHz, 2T band, code {code}")
        sources, vc, cpu["noise"] = blocks.jitter(corner, parameters, code=code)
    except ModelError as failure:
        print(f"rj_ps not printed: {failure}")
        sources = None
    if sources is not None:
        total = math.sqrt(sum(value**2 for value in sources.values()))
        for name, value in sources.items():
            figure(f"rj_{name}_ps", value * 1e12, "estimate")
        figure("rj_ps", total * 1e12, "estimate from .noise and delay sensitivities")
        try:
            run = str(corner.directory.resolve().relative_to(blocks.ROOT))
        except ValueError:
            run = str(corner.directory)
        record = {
            "corner": corner.name,
            "run": run,
            "vc": vc,
            "code": code,
            "ps": {name: value * 1e12 for name, value in sources.items()},
        }
        (corner.directory / "jitter_by_source.json").write_text(json.dumps(record))

    save_parameters(parameters, corner.directory / "loop_parameters.json")
    print("deck cpu (s): " + ", ".join(f"{name} {value:.0f}" for name, value in cpu.items()))
    figure("cpu_s", sum(cpu.values()), "ngspice decks")
    figure("model_cpu_s", time.process_time(), "this script, the model runs included")


# model against the transistor loop

START_TIME = 11e-9
END_HOLD = 30


def transistor_errors(path, stop):
    """Detector error of every comparison after clk_en, from the divided taps."""
    data = read_wrdata(path, ["ref", "fed", "vc", "vdd"])
    t = data["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise MeasurementError(
            f"the record ends at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns"
        )
    level = 0.5 * data["vdd"]
    ref = crossings(t, data["ref"] - level, 0.0, "rise")
    fed = crossings(t, data["fed"] - level, 0.0, "rise")
    ref, fed = ref[ref > START_TIME], fed[fed > START_TIME]
    if ref.size < 3 or fed.size < 3:
        raise MeasurementError("too few divided edges after clk_en")
    times, errors = phase_errors(ref, fed)
    return times - times[0], errors, data


def settled(times, errors, label):
    value = settle_time(times, errors)
    if value is None or np.count_nonzero(times > value) < END_HOLD:
        raise MeasurementError(
            f"{label}: the error is not within 25 ps for {END_HOLD} comparisons at the end"
        )
    return value


def run_agree(corner, fin, band, offset):
    # The line is measured at the loop's own input frequency, where the comparison is made, in
    # its own band at code 2 only. One long line deck is all there is, so one worker will do.
    parameters, cpu = blocks.measure(corner, fin, plan={int(band): ()}, workers=1)
    save_parameters(parameters, corner.directory / "loop_parameters.json")
    parameter_figures(parameters)

    # Where the line cannot get as far from lock as asked on one side, the run starts as far off
    # on the other side. The slow corner cannot make the T band short enough at 440 MHz, and the
    # fast corner cannot make it long enough.
    centre = lock_vc(parameters, fin, band, NOMINAL_CODE)
    start_vc = lock_vc(parameters, fin, band, NOMINAL_CODE, offset)
    if start_vc is None:
        start_vc = lock_vc(parameters, fin, band, NOMINAL_CODE, -offset)
    if start_vc is None or centre is None:
        raise ModelError(
            f"the line cannot reach lock, or {abs(offset) * 1e12:.0f} ps off it,"
            f" at {fin / 1e6:.0f} MHz"
        )
    figure("lock_vc", centre)
    figure("start_vc", start_vc)

    # model from the same start
    period = 1.0 / fin
    cycles = int(blocks.AGREE_STOP / period)
    times, errors, _ = acquire(
        parameters, fin, band, NOMINAL_CODE, cycles=cycles, start_vc=start_vc, preset_time=10e-9
    )
    t_model = settled(times, errors, "model")
    figure("start_error_model_ps", errors[0] * 1e12)

    # transistors
    stop = blocks.AGREE_STOP + START_TIME
    deck = blocks.fill(
        "loop.spice",
        corner,
        "model_loop.spice",
        {
            "KITCELLS": blocks.kit_cells(corner),
            "FIN": f"{fin:g}",
            "BANDLEVEL": 1 if band else 0,
            "CODE": NOMINAL_CODE,
            "VCSTART": f"{start_vc:.4f}",
            "TSTOP": f"{stop:.4g}",
            "TMAX": "25p" if fin > 600e6 else "40p",
        },
    )
    _, loop_cpu = blocks.run_deck(deck, 1800)
    figure("transistor_cpu_s", loop_cpu)
    t_times, t_errors, _ = transistor_errors(corner.directory / "loop.txt", stop)
    figure("start_error_transistor_ps", t_errors[0] * 1e12)
    np.savetxt(
        corner.directory / "agree_errors.txt",
        np.column_stack([t_times, t_errors]),
        header="transistor: time_s error_s",
    )
    np.savetxt(
        corner.directory / "agree_model_errors.txt",
        np.column_stack([times, errors]),
        header="model: time_s error_s",
    )
    t_transistor = settled(t_times, t_errors, "transistor loop")

    figure("settle_model_ns", t_model * 1e9)
    figure("settle_transistor_ns", t_transistor * 1e9)
    if t_transistor <= 0:
        raise MeasurementError("the transistor loop starts inside 25 ps, so nothing decays")
    figure("settle_error_pct", 100 * abs(t_model - t_transistor) / t_transistor)
    figure("cpu_s", sum(cpu.values()) + loop_cpu)


def plot_jitter(record_path, image_path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = json.loads(Path(record_path).read_text())
    labels = {"cells": "cells", "bias": "bias generator", "pump": "pump"}
    names = list(record["ps"])
    values = [record["ps"][name] for name in names]
    total = math.sqrt(sum(value**2 for value in values))
    figure_handle, axes = plt.subplots(figsize=(4.6, 3.0), dpi=100)
    bars = [labels.get(name, name) for name in names] + ["total"]
    axes.bar(bars, values + [total], color=["C0"] * len(names) + ["C3"])
    axes.set_ylim(0, 1.2 * total)
    axes.set_ylabel("rms jitter, ps (estimate)")
    code = f", code {record['code']}" if "code" in record else ""
    axes.set_title(
        f"Random jitter estimate at 800 MHz, 2T band{code}, {record['corner']}, from .noise\n"
        f"model bench, schematic blocks ({record.get('run', 'run not recorded')})",
        fontsize=8,
    )
    for x, value in enumerate(values + [total]):
        axes.text(x, value, f"{value:.2f}", ha="center", va="bottom", fontsize=8)
    figure_handle.tight_layout()
    figure_handle.savefig(image_path)


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv and argv[0] == "plot":
        if len(argv) != 3:
            print("usage: python -m quorum_taps.agree plot JITTER_JSON IMAGE", file=sys.stderr)
            return 2
        plot_jitter(argv[1], argv[2])
        return 0

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["model", "agree"])
    parser.add_argument("--fin", type=float, default=800e6)
    parser.add_argument("--band", choices=["t", "2t"], default="2t")
    parser.add_argument("--offset", type=float, default=-300, help="start error, ps")
    parser.add_argument(
        "--every-code", action="store_true", help="measure all four codes in both bands"
    )
    args = parser.parse_args(argv)
    try:
        corner = blocks.Corner.from_environment()
        if args.mode == "model":
            run_model(corner, args.every_code)
        else:
            run_agree(corner, args.fin, args.band == "2t", args.offset * 1e-12)
    except FAILURES as failure:
        print(f"{args.mode}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
