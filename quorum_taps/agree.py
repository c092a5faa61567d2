"""Model rows from this corner's block decks, and the model against the transistor loop."""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks
from .measure import MeasurementError, first_comparison, phase_errors
from .model import (
    CELLS,
    CODES,
    ModelError,
    OutOfRange,
    check_code,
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
from .startup import StartupLoop
from .waveform import WaveformError, crossings, read_wrdata

EDGES = [
    ("t_400", 400e6, False),
    ("t_574", 574e6, False),
    ("t2_546", 546e6, True),
    ("t2_800", 800e6, True),
]
# The lag of each band is stepped at one edge and the stop point searched at another. At its
# own low edge the T band switches down to the bottom of VC, so only the 2T band searches.
LAG_EDGES = ("t_400", "t2_800")
STOP_EDGES = ("t2_546",)
# count = 0.32 f (MHz); the first count of each code above code 0 or 1, per band
CODE_COUNTS = {False: (0, 148, 163, 186), True: (0, 216, 259, 259)}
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


def edge_rows(locks, overshoots, ratios):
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
    try:
        times, errors, _ = acquire(
            parameters, fin, band, code, cycles=ACQUIRE_CYCLES, loop_class=StartupLoop
        )
    except OutOfRange as failure:
        print(f"edge {label}: the start-up overshoots past the measured curve ({failure})")
        return None, None, None
    cycles = lock_cycles(times, errors, fin)
    overshoot = overshoot_pct(errors)
    ratio = blocks.edge_bandwidth(parameters, fin, band, code)
    cap = gain_at_overshoot(
        parameters, fin, band, code, OVERSHOOT_AIM, ACQUIRE_CYCLES, loop_class=StartupLoop
    )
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

    edge_rows(locks, overshoots, ratios)


def parameter_figures(parameters):
    for name, value in (("lag_t_ns", parameters.lag_t), ("lag_2t_ns", parameters.lag_2t)):
        if value is not None:
            figure(name, value * 1e9, "VC step to line delay, one pole; at most 40 ns")
    figure("window_up_ps", parameters.window_up * 1e12)
    figure("window_dn_ps", parameters.window_dn * 1e12)
    figure("reset_pulse_ps", parameters.reset_pulse * 1e12)
    figure("c_loop_pf", parameters.c_loop * 1e12)
    figure("leak_na", parameters.leak * 1e9)
    figure("i_up_t_ua", float(np.median(parameters.i_up_t)) * 1e6)
    figure("i_up_2t_ua", float(np.median(parameters.i_up_2t)) * 1e6)


def curve_figures(label, curve):
    points = sorted(curve.points)
    text = ", ".join(f"{curve.grid[k]:.2f} V {curve.points[k] * 1e12:.1f} ps" for k in points)
    dead = ", ".join(f"{curve.grid[k]:.2f} V" for k in sorted(curve.dead))
    lag = ""
    if curve.lag is not None:
        lag = f"; lag {curve.lag * 1e9:.1f} ns, VC step {curve.lag_step[0]:.2f} to {curve.lag_step[1]:.2f} V"
    print(
        f"curve {label}: {curve.fin / 1e6:.0f} MHz, {'2T' if curve.band else 'T'} band, code"
        f" {curve.code}: {text}" + (f"; the line stops at {dead}" if dead else "") + lag
    )


class EdgeCurves:
    """The line curves of the band edges, each at its own input frequency, searched at the code
    the control block picks and stepped one code at a time while the line cannot lock."""

    def __init__(self, corner, kit, workers=blocks.WORKERS):
        self.corner, self.kit, self.workers = corner, kit, workers
        self.cpu = {}
        self.every = []

    def measure(self, jobs):
        """jobs: (label, fin, band, code); returns {label: (curve, reached)}."""

        def run(job):
            label, fin, band, code = job
            return blocks.measure_curve(
                self.corner,
                self.kit,
                fin,
                band,
                code,
                [blocks.lock_delay(fin, band)],
                lag=label in LAG_EDGES,
                stop=label in STOP_EDGES,
                span=blocks.BRACKET_SPAN,
            )

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            results = dict(zip([job[0] for job in jobs], pool.map(run, jobs)))
        for label, (curve, reached) in results.items():
            self.cpu[f"{label}_code{curve.code}"] = curve.cpu
            self.every.append((label, curve))
            curve_figures(label, curve)
        return results

    def settle(self, first):
        """Step each edge's code until its curve reaches lock; returns {label: curve or None}."""
        settled = {}
        pending = first
        tried = {label: {curve.code} for label, (curve, _) in first.items()}
        jobs = {label: job for label, job in self.jobs.items()}
        while pending:
            again = []
            for label, (curve, reached) in pending.items():
                if reached:
                    settled[label] = curve
                    continue
                _, fin, band, _ = jobs[label]
                lock = blocks.lock_delay(fin, band)
                too_long = not curve.points or min(curve.points.values()) > lock
                code = curve.code + (1 if too_long else -1)
                if not 0 <= code < CODES or code in tried[label]:
                    settled[label] = None
                    continue
                tried[label].add(code)
                print(f"edge {label}: the line cannot lock at code {curve.code}, trying code {code}")
                again.append((label, fin, band, code))
            pending = self.measure(again) if again else {}
        return settled


def run_model(corner):
    """Band-edge start-ups from this corner's block decks, with each edge's curve measured at its
    own frequency."""
    kit = blocks.kit_cells(corner)
    figures, blocks_cpu = blocks.blocks_figures(corner, kit)
    edges = EdgeCurves(corner, kit)
    edges.cpu["blocks"] = blocks_cpu
    edges.jobs = {label: (label, fin, band, control_code(fin, band)) for label, fin, band in EDGES}
    curves = edges.settle(edges.measure(list(edges.jobs.values())))

    # where the T band cannot reach its top edge the control block falls back to the 2T band
    for label, fin, band in EDGES:
        if band or fin < 546e6 or curves[label] is not None:
            continue
        fallback = f"{label}_in_2t"
        edges.jobs[fallback] = (fallback, fin, True, control_code(fin, True))
        curves.update(edges.settle(edges.measure([edges.jobs[fallback]])))

    # lag in each band from its own step; where that edge was not reached, from the first
    # reached edge of the band
    lags, stops = {}, {}
    for label, curve in curves.items():
        if curve is not None and curve.lag is not None:
            lags[curve.band] = curve.lag
    for band, name in ((0, "T"), (1, "2T")):
        if band in lags:
            continue
        for label, fin, edge_band in EDGES:
            curve = curves.get(label)
            if edge_band == bool(band) and curve is not None:
                print(f"lag in the {name} band stepped at {label}, since its own edge was not reached")
                lags[band] = blocks.measure_lag(corner, kit, curve, edges.cpu)
                break
    # The stop point of a band is printed as the shortest at which any of its curves stopped,
    # searched below the curve at the band's low edge and read wherever a point found the line
    # stopped.
    for label, curve in edges.every:
        where = f"{label}, {curve.fin / 1e6:.0f} MHz, code {curve.code}"
        if curve.stop is not None:
            print(
                f"stop point: the line stops near VC {curve.stop_vc:.2f} V at {where}, with a"
                f" cell of {curve.stop:.3f} of the half period"
            )
            stops[curve.band] = min(stops.get(curve.band, math.inf), curve.stop)
        elif curve.stop_vc is not None:
            print(f"stop point: the line still switches at {curve.stop_vc:.2f} V at {where}")
    for band, name in ((0, "t"), (1, "2t")):
        if band in stops:
            figure(f"stop_{name}", stops[band], "cell delay over the half period where the line stops")
            continue
        cells = [
            (curve.points[k] / (0.5 * curve.period), label)
            for label, curve in edges.every
            if curve.band == band
            for k in curve.points
        ]
        if cells:
            longest, label = max(cells)
            print(
                f"stop_{name} not measured: the line switched at every point, the longest cell"
                f" being {longest:.3f} of the half period ({label})"
            )

    locks, overshoots, ratios = [], [], []
    per_edge = {}
    for label in list(edges.jobs):
        curve = curves.get(label)
        if curve is None:
            continue
        # The stop share depends on the frequency, so each edge takes only its own curve's.
        own = {curve.band: curve.stop} if curve.stop is not None else {}
        per_edge[label] = blocks.loop_parameters(
            corner, figures, {(curve.band, curve.code): curve}, lags, own, curve.fin
        )
    if per_edge:
        first = next(iter(per_edge.values()))
        parameter_figures(first)

    for label, fin, band in EDGES:
        if label not in per_edge:
            print(f"edge {label}: no code reaches {fin / 1e6:.0f} MHz in the {'2T' if band else 'T'} band")
            locks.append(None)
            overshoots.append(None)
            ratios.append(None)
            continue
        curve = curves[label]
        picked = control_code(fin, band)
        note = "" if curve.code == picked else f", the line cannot lock at code {picked}"
        print(f"edge {label}: code {curve.code}{note}")
        cycles, overshoot, ratio = edge_figures(per_edge[label], label, fin, band, curve.code)
        locks.append(cycles)
        overshoots.append(overshoot)
        ratios.append(ratio)
        save_parameters(per_edge[label], corner.directory / f"loop_parameters_{label}.json")
    for label in per_edge:
        if label.endswith("_in_2t"):
            fin = edges.jobs[label][1]
            print(f"edge {label}: locked in the 2T band at code {curves[label].code} instead, as a separate figure")
            edge_figures(per_edge[label], label, fin, True, curves[label].code)

    edge_rows(locks, overshoots, ratios)

    # A line that cannot reach the jitter point leaves the row unprinted.
    sources = None
    if "t2_800" in per_edge:
        code = curves["t2_800"].code
        print(f"rj at 800 MHz, 2T band, code {code}")
        try:
            sources, vc, edges.cpu["noise"] = blocks.jitter(corner, per_edge["t2_800"], code=code)
        except ModelError as failure:
            print(f"rj_ps not printed: {failure}")
    else:
        print("rj_ps not printed: no code reaches 800 MHz in the 2T band")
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

    print("deck cpu (s): " + ", ".join(f"{name} {value:.0f}" for name, value in edges.cpu.items()))
    figure("cpu_s", sum(edges.cpu.values()), "ngspice decks")
    figure("model_cpu_s", time.process_time(), "this script, the model runs included")


def run_table(corner, bands=(0, 1)):
    """Every code in the bands asked for at 400 MHz with the blocks, for the figures typed into
    the model for benches that run without ngspice."""
    kit = blocks.kit_cells(corner)
    figures, cpu_blocks = blocks.blocks_figures(corner, kit)
    tables, curves, cpu = blocks.measure_table(corner, kit, bands=bands)
    cpu["blocks"] = cpu_blocks
    for (band, code), curve in sorted(curves.items()):
        curve_figures(f"table_{'2t' if band else 't'}_code{code}", curve)
    table = figures["table"]
    record = {
        "corner": corner.name,
        "vdd": corner.vdd,
        "vc": figures["grid"].tolist(),
        "i_up_t": (table[0][:, 0] * 1e6).round(2).tolist(),
        "i_dn_t": (table[0][:, 1] * 1e6).round(2).tolist(),
        "i_up_2t": (table[1][:, 0] * 1e6).round(2).tolist(),
        "i_dn_2t": (table[1][:, 1] * 1e6).round(2).tolist(),
        "c_loop": round(figures["c_loop"] * 1e12, 4),
        "reset_pulse": round(figures["reset_pulse"] * 1e12, 1),
        "leak": round(figures["leak"] * 1e12, 3),
        "window_up": round(figures["window_up"] * 1e12, 1),
        "window_dn": round(figures["window_dn"] * 1e12, 1),
    }
    for band, name in ((0, "t"), (1, "2t")):
        if band in tables:
            record[f"delay_{name}"] = (tables[band] * 1e12).round(1).tolist()
            record[f"lag_{name}"] = round(curves[(band, blocks.NOMINAL_CODE)].lag * 1e9, 2)
            figure(f"lag_{name}_ns", record[f"lag_{name}"])
    (corner.directory / "typed_figures.json").write_text(json.dumps(record, indent=1))
    print("deck cpu (s): " + ", ".join(f"{name} {value:.0f}" for name, value in cpu.items()))
    figure("cpu_s", sum(cpu.values()), "ngspice decks")


# model against the transistor loop

CLK_EN_TIME = 2e-9
RUN_CYCLES = 10
END_HOLD = 30
GIVE_UP = 1.5


def run_time(fin):
    """The line runs from clk_en, and run follows RUN_CYCLES input cycles later."""
    return CLK_EN_TIME + RUN_CYCLES / fin


def transistor_errors(path, stop, start):
    """Detector error of every comparison after clk_en, from the divided taps."""
    data = read_wrdata(path, ["ref", "fed", "up", "dn", "vc", "vdd"])
    t = data["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise MeasurementError(
            f"the record ends at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns"
        )
    level = 0.5 * data["vdd"]
    ref, fed, up, dn = (
        crossings(t, data[name] - level, 0.0, "rise") for name in ("ref", "fed", "up", "dn")
    )
    ref, fed, up, dn = (edges[edges > start] for edges in (ref, fed, up, dn))
    if ref.size < 3 or fed.size < 3:
        raise MeasurementError("too few divided edges after clk_en")
    times, errors = phase_errors(ref, fed, first_comparison(ref, fed, up, dn))
    return times - times[0], errors, data


def settled(times, errors, label):
    value = settle_time(times, errors)
    if value is None or np.count_nonzero(times > value) < END_HOLD:
        raise MeasurementError(
            f"{label}: the error is not within 25 ps for {END_HOLD} comparisons at the end"
        )
    return value


def step_response(parameters, fin, band, code, start_vc, stop):
    """Comparison times from the first one and errors of the model, started as the transistor
    run is: VC at start_vc, the line running from CLK_EN_TIME and run after RUN_CYCLES."""
    loop = StartupLoop(parameters, fin, code)
    loop.band = band
    loop.vc = loop.vc_line = start_vc
    loop.advance(CLK_EN_TIME)
    loop.clk_en = True
    loop.advance(run_time(fin))
    loop.run = True
    loop.advance(stop)
    if not loop.comparisons:
        raise ModelError(f"the model makes no comparison at {fin / 1e6:.0f} MHz")
    times = np.array([c[0] for c in loop.comparisons])
    errors = np.array([c[1] for c in loop.comparisons])
    return times - times[0], errors


def agree_curve(corner, kit, fin, band, offset, cpu, code=None):
    """The line at the loop's own input frequency, at the code given or else the control block's
    code for that frequency, stepped one code at a time while the line cannot lock there. One curve reaches both sides of lock. Where
    the line cannot get as far from lock as asked on one side, the run starts as far off on the
    other side. Returns the curve and the cell delay step to start from."""
    lock = blocks.lock_delay(fin, band)
    step = offset / CELLS
    code = control_code(fin, band) if code is None else check_code(code)
    tried = set()
    while True:
        curve, reached = blocks.measure_curve(
            corner,
            kit,
            fin,
            band,
            code,
            [lock + step, lock],
            lag=True,
            fallback=[lock - step, lock],
            lock=lock,
        )
        cpu[f"curve_code{code}"] = curve.cpu
        curve_figures("agree", curve)
        if reached:
            break
        tried.add(code)
        too_long = not curve.points or min(curve.points.values()) > lock
        following = code + (1 if too_long else -1)
        if not 0 <= following < CODES or following in tried:
            raise ModelError(
                f"the line cannot reach lock, or {abs(offset) * 1e12:.0f} ps off it,"
                f" at {fin / 1e6:.0f} MHz at any code"
            )
        print(f"the line cannot lock at code {code}, trying code {following}")
        code = following
    if not curve.brackets(lock + step):
        print(f"the line cannot reach {abs(offset) * 1e12:.0f} ps from lock on that side")
        step = -step
    return curve, step


def run_agree(corner, fin, band, offset, code=None):
    """Settling after a phase step, the model against the transistor loop, both started the same
    distance from lock."""
    kit = blocks.kit_cells(corner)
    figures, cpu_blocks = blocks.blocks_figures(corner, kit)
    cpu = {"blocks": cpu_blocks}

    curve, step = agree_curve(corner, kit, fin, band, offset, cpu, code)
    code = curve.code
    lags = {int(band): curve.lag}
    parameters = blocks.loop_parameters(
        corner, figures, {(curve.band, curve.code): curve}, lags, {}, fin
    )
    save_parameters(parameters, corner.directory / "loop_parameters.json")
    parameter_figures(parameters)

    centre = lock_vc(parameters, fin, band, code)
    start_vc = lock_vc(parameters, fin, band, code, step * CELLS)
    figure("code", code)
    figure("lock_vc", centre)
    figure("start_vc", start_vc)

    # model from the same start
    released = run_time(fin)
    times, errors = step_response(parameters, fin, band, code, start_vc, released + blocks.AGREE_STOP)
    t_model = settled(times, errors, "model")
    figure("start_error_model_ps", errors[0] * 1e12)

    # Transistors. The run is lengthened step by step until the error has stayed within 25 ps
    # for the comparisons the settling needs, so it stops soon after it has its figure.
    deck = blocks.fill(
        "loop.spice",
        corner,
        "model_loop.spice",
        {
            "KITCELLS": kit,
            "FIN": f"{fin:g}",
            "BANDLEVEL": 1 if band else 0,
            "CODE": code,
            "VCSTART": f"{start_vc:.4f}",
            "TRUN": f"{released:.4g}",
            "TRUNEND": f"{released + 0.1e-9:.4g}",
        },
    )
    session = blocks.Session(deck, 1800)
    tmax = min(40e-12, 1 / (50 * fin))
    # The first stop is where the model would have its figure, with a fifth to spare. A loop
    # that has not settled by GIVE_UP times the model's settling misses the agreement by over a
    # third, so the run ends there rather than at AGREE_STOP.
    compare_period = (2 if band else 1) / fin
    hold = (END_HOLD + 2) * compare_period
    first = 1.2 * t_model + hold
    longest = min(GIVE_UP * t_model + hold, blocks.AGREE_STOP)
    stop = released + min(max(first, blocks.AGREE_FIRST), longest)
    try:
        while True:
            session.run_until(stop, tmax)
            session.command(
                "let ref = v(xdll.ref)",
                "let fed = v(xdll.fed)",
                "let up = v(xdll.up)",
                "let dn = v(xdll.dn)",
                "let vc = v(xdll.vc)",
                "wrdata loop.txt ref fed up dn vc v(vdd)",
            )
            t_times, t_errors, _ = transistor_errors(corner.directory / "loop.txt", stop, released)
            try:
                t_transistor = settled(t_times, t_errors, "transistor loop")
                break
            except MeasurementError:
                if stop >= released + longest - 1e-12:
                    raise MeasurementError(
                        f"transistor loop: the error is not within 25 ps for {END_HOLD} comparisons"
                        f" by {(stop - released) * 1e9:.0f} ns, {GIVE_UP:g} times the model's"
                        f" settling of {t_model * 1e9:.0f} ns"
                    ) from None
            stop = min(stop + blocks.AGREE_MORE, released + longest)
    finally:
        cpu["loop"] = session.finish()
    figure("transistor_cpu_s", cpu["loop"])
    figure("transistor_run_ns", (stop - released) * 1e9)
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

    figure("settle_model_ns", t_model * 1e9)
    figure("settle_transistor_ns", t_transistor * 1e9)
    if t_transistor <= 0:
        raise MeasurementError("the transistor loop starts inside 25 ps, so nothing decays")
    figure("settle_error_pct", 100 * abs(t_model - t_transistor) / t_transistor)
    print("deck cpu (s): " + ", ".join(f"{name} {value:.0f}" for name, value in cpu.items()))
    figure("cpu_s", sum(cpu.values()))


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
    parser.add_argument("mode", choices=["model", "agree", "table"])
    parser.add_argument("--fin", type=float, default=800e6)
    parser.add_argument("--band", choices=["t", "2t"], default="2t")
    parser.add_argument("--offset", type=float, default=-300, help="start error, ps")
    parser.add_argument("--code", type=int, help="range code; the control block's by default")
    parser.add_argument("--bands", default="t,2t", help="bands of the table mode")
    args = parser.parse_args(argv)
    try:
        corner = blocks.Corner.from_environment()
        if args.mode == "model":
            run_model(corner)
        elif args.mode == "table":
            run_table(corner, tuple(int(band == "2t") for band in args.bands.split(",")))
        else:
            run_agree(corner, args.fin, args.band == "2t", args.offset * 1e-12, args.code)
    except FAILURES as failure:
        print(f"{args.mode}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
