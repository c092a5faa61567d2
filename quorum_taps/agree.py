"""Model rows from this corner's block decks, and the model against the transistor loop."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import blocks
from .measure import MeasurementError, phase_errors
from .model import (
    ModelError,
    acquire,
    loop_gain,
    lock_cycles,
    lock_vc,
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
BANDWIDTH_POINTS = 18
ACQUIRE_CYCLES = 2000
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


def model_figures(parameters):
    """Lock time at the band edges, bandwidth over both bands, overshoot and G at each edge."""

    # start-up at the band edges
    locks, overshoots = [], []
    for label, fin, band in EDGES:
        gain = loop_gain(parameters, fin, band)
        if gain is None:
            print(f"edge {label}: the line cannot reach lock at {fin / 1e6:.0f} MHz at this corner")
            locks.append(None)
            overshoots.append(None)
            continue
        times, errors, _ = acquire(parameters, fin, band, cycles=ACQUIRE_CYCLES)
        cycles = lock_cycles(times, errors, fin)
        overshoot = overshoot_pct(errors)
        figure(f"gain_{label}", gain)
        figure(f"overshoot_pct_{label}", overshoot)
        overshoots.append(overshoot)
        locks.append(cycles)
        if cycles is None:
            print(f"edge {label}: no lock within {ACQUIRE_CYCLES} input cycles")
        else:
            figure(f"lock_cycles_{label}", cycles)
    if worst(locks) is None:
        print("lock_cycles not printed: not every band edge locks")
    else:
        figure("lock_cycles", worst(locks), "worst of the four band edges")
    if worst(overshoots) is None:
        print("overshoot_pct not printed: not every band edge can be reached")
    else:
        figure("overshoot_pct", worst(overshoots))

    # bandwidth over both bands
    ratios, labels = [], []
    for band, low, high in ((False, 400e6, 574e6), (True, 546e6, 800e6)):
        frequencies = np.linspace(low, high, BANDWIDTH_POINTS)
        ratios += blocks.bandwidth_points(parameters, frequencies, band)
        labels += [f"{'2T' if band else 'T'} {f / 1e6:.0f} MHz" for f in frequencies]
    reached = [ratio for ratio in ratios if ratio is not None]
    if reached:
        figure("bw_ratio_reached", max(reached), "over the frequencies the line reaches")
    if worst(ratios) is None:
        unreached = [label for label, ratio in zip(labels, ratios) if ratio is None]
        print(f"bw_ratio not printed: no lock point at {', '.join(unreached)}")
    else:
        figure("bw_ratio", worst(ratios))


def parameter_figures(parameters):
    figure("lag_ns", parameters.lag * 1e9)
    figure("reset_pulse_ps", parameters.reset_pulse * 1e12)
    figure("c_loop_pf", parameters.c_loop * 1e12)
    figure("leak_na", parameters.leak * 1e9)
    figure("delay_t_min_ps", parameters.delay_t.min() * 1e12)
    figure("delay_t_max_ps", parameters.delay_t.max() * 1e12)
    figure("delay_2t_min_ps", parameters.delay_2t.min() * 1e12)
    figure("delay_2t_max_ps", parameters.delay_2t.max() * 1e12)
    figure("i_up_t_ua", float(np.median(parameters.i_up_t)) * 1e6)
    figure("i_up_2t_ua", float(np.median(parameters.i_up_2t)) * 1e6)


def run_model(corner):
    parameters, cpu = blocks.measure(corner)
    save_parameters(parameters, corner.directory / "loop_parameters.json")
    parameter_figures(parameters)
    model_figures(parameters)

    # A line that cannot reach the jitter point leaves the row unprinted. A failed deck stops the
    # bench.
    try:
        sources, vc, cpu["noise"] = blocks.jitter(corner, parameters)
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
            "ps": {name: value * 1e12 for name, value in sources.items()},
        }
        (corner.directory / "jitter_by_source.json").write_text(json.dumps(record))

    figure("cpu_s", sum(cpu.values()))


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
    # the line is measured at the loop's own input frequency, where the comparison is made
    parameters, cpu = blocks.measure(corner, fin)
    save_parameters(parameters, corner.directory / "loop_parameters.json")
    parameter_figures(parameters)

    # Where the line cannot get as far from lock as asked on one side, the run starts as far off
    # on the other side. The slow corner cannot make the T band short enough at 440 MHz, and the
    # fast corner cannot make it long enough.
    centre = lock_vc(parameters, fin, band)
    start_vc = lock_vc(parameters, fin, band, offset)
    if start_vc is None:
        start_vc = lock_vc(parameters, fin, band, -offset)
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
        parameters, fin, band, cycles=cycles, start_vc=start_vc, preset_time=10e-9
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
            "CODE": 2,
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
    axes.set_title(
        f"Random jitter estimate at 800 MHz, {record['corner']}, from .noise\n"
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
    args = parser.parse_args(argv)
    try:
        corner = blocks.Corner.from_environment()
        if args.mode == "model":
            run_model(corner)
        else:
            run_agree(corner, args.fin, args.band == "2t", args.offset * 1e-12)
    except FAILURES as failure:
        print(f"{args.mode}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
