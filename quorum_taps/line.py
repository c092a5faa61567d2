"""Band reach, gain ratio, cell match, stage rise and fall and tap path skew from the line bench."""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .measure import VC_TOLERANCE, MeasurementError, band_reach, delay_gain, edge_chains, gain_ratio
from .waveform import WaveformError, crossings, differential_crossings, read_wrdata

BANDS = {"t": "T", "t2": "2T"}
CYCLES = {"t": 1, "t2": 2}
RUN_FILE = "line_run_{}.txt"
SEGMENT_FILE = "line_segments.txt"
SEGMENT_HEADER = ["kind", "band", "code", "vc", "fin", "run", "start", "stop"]
KINDS = ("point", "search", "bottom", "top")
CHECKS = ("bottom", "top")
TAPS = [(f"c{k}p", f"c{k}n") for k in range(6)]
# stage nodes of cells 1 to 5, as the swing bench probes them
STAGES = [f"xline.xc{k}.mid{side}" for k in range(1, 6) for side in "np"]
NODES = [name for pair in TAPS[1:] for name in pair] + STAGES
VECTORS = ["time", "vc", "band", "vdd", "clk_in", "tap0", "tap5", "vddline#branch"] + [
    name for pair in TAPS for name in pair
] + STAGES

CODES = (0, 1, 2, 3)
NOMINAL_CODE = 2
# Edges are checked where the deck's plan puts them: the top at the code with most current,
# the bottom at the code with least.
EDGE_CODES = {"top": 3, "bottom": 0}
SWEEP_FIN = 400e6
VC_LOW = 0.3
VC_MIDDLE = 0.8
# At the fast corner the usable top lies within 50 mV of 1.5 V, so the deck runs 1.15 V instead.
VC_FAST_TOP = 1.15
HEADROOM = 0.4
GAIN_LOW = 0.3
GAIN_HIGH = 1.5
VDD_TOLERANCE = 5e-3
FREQUENCY_TOLERANCE = 0.01
# The deck pauses on the first time step past a point's end and only then alters the clock for
# its edge check, so VC and band are judged 0.1 ns inside each segment.
BOUNDARY = 0.1e-9
# The segment file prints the check's frequency to six digits.
PRINT_TOLERANCE = 1e-5

# settled delay of a point
# The deck runs each point until its line delay moves by under 0.4% over 5 ns, or to 70 ns.
# With the bias recovering at about 15 ns, what is left to come is about 2.5 times that last
# change, so a point read here sits at most about 1.5% short of its settled delay.
READ_SPAN = 20e-9
LAST_CHAINS = 2
DRIFT_CYCLES = 2
DRIFT_LIMIT = 6e-3

# stage rise and fall of cell 3, 2T band, every code, VC over the usable range
# Each stage is timed from its own input at half VDD, so a slow edge in one stage cannot hide
# behind a fast one in the other.
STAGE_PAIRS = (
    ("c2p", "xline.xc3.midn"),
    ("c2n", "xline.xc3.midp"),
    ("xline.xc3.midn", "c3p"),
    ("xline.xc3.midp", "c3n"),
)
STAGE_CYCLES = 2

# band edge checks
SWING = 90.0
SWING_CYCLES = 3
# The deck sets the check 1% above the delay it reads, so a check this far above the edge's
# own frequency that fails says nothing about the edge itself.
CHECK_SLACK = 0.05

PS = 1e-12


class Segment(NamedTuple):
    kind: str
    band: str
    code: int
    vc: float
    fin: float
    run: int  # number of the transient, and of its record file
    start: float
    stop: float


class Settled(NamedTuple):
    cells: np.ndarray  # delay of cells 1 to 5 at the point's end, rise and fall averaged
    drift: float  # share by which the line delay moved over its last DRIFT_CYCLES cycles


class Band(NamedTuple):
    vc: np.ndarray
    vdd: float
    cells: np.ndarray  # per-cell delay, one row per VC point

    @property
    def cell_delay(self):
        return self.cells.mean(axis=1)

    @property
    def usable(self):
        return VC_LOW, self.vdd - HEADROOM


class Run(NamedTuple):
    codes: dict  # Band keyed by code, then "t" and "t2"
    stages: dict  # stage delays of cell 3 keyed by band, code and VC
    checks: dict  # EdgeCheck keyed by band and "top" or "bottom"
    skews: list  # (segment, tap path skew by edge) for every point
    power: tuple  # line power at the 2T band's top edge check, and its frequency
    rows: dict  # Settled keyed by band, code and VC
    problems: list


class EdgeCheck(NamedTuple):
    frequency: float  # where the deck ran the check
    swing: float  # worst node swing there, % of VDD
    cell_delay: float  # mean cell delay measured there
    vc: float
    searched: bool = False  # its point lies off the grid, placed by the deck's search
    point_delay: float = float("nan")  # settled cell delay of its point at 400 MHz


def expected_grid(vdd):
    top = vdd - HEADROOM
    third = VC_FAST_TOP if top > GAIN_HIGH - 0.05 else top
    return np.array([VC_LOW, VC_MIDDLE, third, GAIN_HIGH])


def read_segments(folder):
    path = Path(folder) / SEGMENT_FILE
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, so the run's segments are unknown")

    segments = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        if not fields or (fields == SEGMENT_HEADER and not segments):
            continue
        try:
            if (len(fields) != 8 or fields[0] not in KINDS or fields[1] not in BANDS
                    or fields[2] not in ("0", "1", "2", "3") or not fields[5].isdigit()):
                raise ValueError
            vc, fin = float(fields[3]), float(fields[4])
            start, stop = float(fields[6]), float(fields[7])
            segment = Segment(fields[0], fields[1], int(fields[2]), vc, fin, int(fields[5]), start, stop)
        except ValueError:
            raise MeasurementError(
                f"{path}: line {number} is not 'kind band code vc fin run start stop': {text!r}"
            ) from None
        values = np.array([vc, fin, start, stop])
        if not np.all(np.isfinite(values)) or segment.fin <= 0 or segment.stop <= segment.start or segment.start < 0:
            raise MeasurementError(f"{path}: line {number} has an impossible VC, frequency or time")

        # A point starts a transient of its own, and an edge check runs on in its point's.
        previous = segments[-1] if segments else None
        if segment.kind in ("point", "search"):
            if previous is not None and segment.run <= previous.run:
                raise MeasurementError(f"{path}: line {number} does not start a new transient")
        elif previous is None or segment.run != previous.run or previous.kind not in ("point", "search"):
            raise MeasurementError(f"{path}: line {number} is an edge check that follows no point")
        elif (segment.band, segment.code) != (previous.band, previous.code) or abs(segment.vc - previous.vc) > 1e-6:
            raise MeasurementError(f"{path}: line {number} checks another band, code or VC than its point")
        elif segment.start < previous.stop - 1e-12:
            raise MeasurementError(f"{path}: line {number} starts before the segment above it ends")
        segments.append(segment)
    if not segments:
        raise MeasurementError(f"{path}: no segments")
    return segments


def check_plan(segments, vdd):
    """Every band and code must hold the deck's four VC points once, and each band checks of each
    edge at its edge code only, searched ones inside the usable range."""
    grid = expected_grid(vdd)
    for key, name in BANDS.items():
        for code in CODES:
            found = np.sort([s.vc for s in segments if s.kind == "point" and s.band == key and s.code == code])
            if found.size != grid.size or np.any(np.abs(found - grid) > VC_TOLERANCE):
                raise MeasurementError(
                    f"{name} band VC points at code {code} {np.round(found, 3).tolist()} are not the bench grid "
                    f"{np.round(grid, 3).tolist()} at VDD {vdd:.3f} V"
                )
        for kind, code in EDGE_CODES.items():
            checks = [s for s in segments if s.kind == kind and s.band == key]
            if not checks or any(check.code != code for check in checks):
                raise MeasurementError(f"the {name} band needs {kind} edge checks at code {code} only")
        for search in (s for s in segments if s.kind == "search" and s.band == key):
            if search.vc < VC_LOW - VC_TOLERANCE or search.vc > grid[-1] + VC_TOLERANCE:
                raise MeasurementError(f"a {name} band search point at VC {search.vc:.3f} V lies off the usable range")
    for segment in segments:
        if segment.kind in ("point", "search") and abs(segment.fin - SWEEP_FIN) > FREQUENCY_TOLERANCE * SWEEP_FIN:
            raise MeasurementError(f"a {BANDS[segment.band]} band point runs at {segment.fin / 1e6:.1f} MHz")


def window(data, start, stop):
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"the record holds no samples from {start:.4e} to {stop:.4e} s")
    return {name: values[inside] for name, values in data.items()}


def chains(t, taps, edge, start, stop, period):
    """Crossing times of each edge that runs through every tap within start to stop, one row a chain."""
    return edge_chains(t, taps, edge, start, period, stop)


def segment_period(data, segment):
    level = np.mean(data["vdd"]) / 2
    rises = crossings(data["time"], data["clk_in"], level, "rise")
    rises = rises[rises > segment.start + 0.5 / segment.fin]
    if rises.size < 3:
        raise MeasurementError(f"clk_in has {rises.size} rising edges in the segment at {segment.start:.4e} s")
    period = float(np.median(np.diff(rises)))
    if abs(period * segment.fin - 1) > FREQUENCY_TOLERANCE:
        raise MeasurementError(
            f"clk_in runs at {1e-6 / period:.2f} MHz in the segment at {segment.start:.4e} s, "
            f"the deck says {segment.fin / 1e6:.2f} MHz"
        )
    return period


def settled_cells(data, segment, period):
    """Cell delays from the point's last chains, rise and fall averaged, and how far the line
    delay still moved over the last DRIFT_CYCLES input cycles."""
    taps = [(data[p], data[n]) for p, n in TAPS]
    begin = max(segment.start, segment.stop - READ_SPAN)
    last, earlier = [], []
    for edge in ("rise", "fall"):
        rows = chains(data["time"], taps, edge, begin, segment.stop, period)
        if len(rows) < LAST_CHAINS + DRIFT_CYCLES:
            raise MeasurementError(
                f"{len(rows)} {edge} edges run through the line in its last {READ_SPAN * 1e9:.0f} ns, "
                f"fewer than {LAST_CHAINS + DRIFT_CYCLES}"
            )
        steps = np.diff(rows, axis=1)
        last.append(steps[-LAST_CHAINS:].mean(axis=0))
        earlier.append(steps[-LAST_CHAINS - DRIFT_CYCLES:-DRIFT_CYCLES].mean(axis=0))
    cells = np.mean(last, axis=0)
    drift = (cells.sum() - np.mean(earlier, axis=0).sum()) / cells.sum()
    if abs(drift) > DRIFT_LIMIT:
        raise MeasurementError(
            f"the line delay still moves by {100 * drift:+.2f}% over its last {DRIFT_CYCLES} cycles, "
            f"beyond {100 * DRIFT_LIMIT:.2f}%"
        )
    return Settled(cells, float(drift))


def stage_delays(data, segment, period):
    """Rising and falling output delay of each inverting stage of cell 3 over the point's last
    STAGE_CYCLES input cycles, each from its own input's crossing at half VDD."""
    t = data["time"]
    level = float(np.mean(data["vdd"])) / 2
    begin = segment.stop - (STAGE_CYCLES + 1) * period
    result = []
    for source, output in STAGE_PAIRS:
        row = []
        for edge_in, edge_out in (("fall", "rise"), ("rise", "fall")):
            inputs = crossings(t, data[source], level, edge_in)
            outputs = crossings(t, data[output], level, edge_out)
            inputs = inputs[(inputs >= begin) & (inputs <= segment.stop - 0.5 * period)]
            delays = []
            for when in inputs:
                after = outputs[(outputs > when) & (outputs < when + period)]
                if after.size:
                    delays.append(after[0] - when)
            if not delays:
                raise MeasurementError(f"{output} has no {edge_out} edge after {source} in the point's last cycles")
            row.append(float(np.mean(delays)))
        result.append(row)
    return np.array(result)


def rise_fall(stages, vdd, code):
    """Worst stage rise against fall mismatch at one code, percent of their mean, over the 2T
    band's points within the usable range; every one of them must have been timed."""
    grid = expected_grid(vdd)
    usable = grid[grid <= vdd - HEADROOM + VC_TOLERANCE]
    found = {vc: delays for (band, c, vc), delays in stages.items() if band == "t2" and c == code}
    missing = [vc for vc in usable if not any(abs(vc - have) <= VC_TOLERANCE for have in found)]
    if missing:
        raise MeasurementError(f"no stage timing at VC {', '.join(f'{vc:.2f}' for vc in missing)} V")
    worst = 0.0
    for vc, delays in found.items():
        if vc <= vdd - HEADROOM + VC_TOLERANCE:
            rise, fall = delays[:, 0], delays[:, 1]
            worst = max(worst, float(np.max(np.abs(rise - fall) / (rise + fall) * 200)))
    return worst


def describe(segment):
    return f"{BANDS[segment.band]} band, code {segment.code}, VC {segment.vc:.3f} V, {segment.fin / 1e6:.1f} MHz"


def read_run(folder, corner_vdd=None):
    segments = read_segments(folder)
    records = {}
    vdd = None
    for run in sorted({segment.run for segment in segments}):
        name = RUN_FILE.format(run)
        data = read_wrdata(Path(folder) / name, VECTORS)
        level = float(np.mean(data["vdd"]))
        if np.ptp(data["vdd"]) > VDD_TOLERANCE or (corner_vdd is not None and abs(level - corner_vdd) > VDD_TOLERANCE):
            raise MeasurementError(f"{name}: VDD is {level:.4f} V, not steady or not the corner's")
        if vdd is not None and abs(level - vdd) > VDD_TOLERANCE:
            raise MeasurementError(f"{name}: VDD is {level:.4f} V, against {vdd:.4f} V in the other runs")
        vdd = level if vdd is None else vdd
        last = max(segment.stop for segment in segments if segment.run == run)
        if data["time"][-1] < last - 1e-10:
            raise MeasurementError(f"{name}: the record ends at {data['time'][-1]:.4e} s, before its last segment")
        records[run] = data
    check_plan(segments, vdd)

    rows = {}
    searched = {}
    stages = {}
    checks = {(key, kind): [] for key in BANDS for kind in CHECKS}
    skews = []
    power = None
    problems = []
    for segment in segments:
        data = records[segment.run]
        part = window(data, segment.start, segment.stop)
        steady = window(data, segment.start + BOUNDARY, segment.stop - BOUNDARY)
        where = f"{RUN_FILE.format(segment.run)}, {segment.kind} from {segment.start:.4e} s"
        if np.ptp(steady["vc"]) > VC_TOLERANCE or abs(steady["vc"].mean() - segment.vc) > VC_TOLERANCE:
            raise MeasurementError(f"{where}: VC is not {segment.vc:.3f} V throughout")
        band_level = vdd if segment.band == "t2" else 0.0
        if np.max(np.abs(steady["band"] - band_level)) > 0.1 * vdd:
            raise MeasurementError(f"{where}: band is not {BANDS[segment.band]} throughout")
        period = segment_period(part, segment)

        # A point that cannot be measured leaves its curve short, and only the figures that
        # need that curve go unprinted.
        try:
            if segment.kind == "point":
                rows[segment.band, segment.code, segment.vc] = settled_cells(part, segment, period)
                skews.append((segment, tap_skews(part, segment, period)))
                if segment.band == "t2":
                    stages[segment.band, segment.code, segment.vc] = stage_delays(part, segment, period)
            elif segment.kind == "search":
                searched[segment.run] = settled_cells(part, segment, period)
            else:
                # a check whose point was refused has no frequency of its own
                search = point_kind(segments, segment) == "search"
                point = searched.get(segment.run) if search else rows.get((segment.band, segment.code, segment.vc))
                checks[segment.band, segment.kind].append(edge_check(part, segment, period, vdd)._replace(
                    searched=search, point_delay=float(point.cells.mean()) if point is not None else float("nan"),
                ))
                if segment.band == "t2" and segment.kind == "top" and power is None:
                    power = (line_power(part, segment, period, vdd), segment.fin)
        except MeasurementError as error:
            problems.append(f"{describe(segment)}: {error}")

    codes = {}
    for code in CODES:
        codes[code] = {}
        for key in BANDS:
            chosen = sorted(((vc, settled) for (band, c, vc), settled in rows.items() if band == key and c == code),
                            key=lambda item: item[0])
            codes[code][key] = Band(
                np.array([vc for vc, _ in chosen]), vdd, np.array([settled.cells for _, settled in chosen]).reshape(-1, 5)
            )
    return Run(codes, stages, checks, skews, power, rows, problems)


def point_kind(segments, segment):
    return next(s.kind for s in segments if s.run == segment.run)


def edge_check(data, segment, period, vdd):
    t = data["time"]
    stop = segment.stop
    inside = t >= stop - SWING_CYCLES * period
    worst = min((np.ptp(data[node][inside]) / vdd * 100 for node in NODES), default=None)

    # the line must still carry edges at this frequency
    taps = [(data[p], data[n]) for p, n in TAPS]
    rows = []
    for edge in ("rise", "fall"):
        try:
            rows.append(chains(t, taps, edge, stop - 4 * period, stop, period))
        except MeasurementError:
            rows.append(np.empty((0, 6)))
    if min(len(r) for r in rows) == 0:
        return EdgeCheck(segment.fin, worst, float("nan"), segment.vc)
    delay = np.mean([np.diff(r, axis=1).mean() for r in rows])
    return EdgeCheck(segment.fin, worst, float(delay), segment.vc)


def tap_skews(data, segment, period):
    """Reference path (c0 to tap0) less feedback path (c5 to tap5), rising and falling, over the
    segment's second half."""
    t = data["time"]
    level = np.mean(data["vdd"]) / 2
    begin = 0.5 * (segment.start + segment.stop)
    skew = {}
    for edge in ("rise", "fall"):
        paths = []
        for tap, (vp, vn) in (("tap0", TAPS[0]), ("tap5", TAPS[5])):
            source = differential_crossings(t, data[vp], data[vn], edge)
            source = source[(source >= begin) & (source <= segment.stop - 0.5 * period)]
            out = crossings(t, data[tap], level, "both")
            delays = []
            for when in source:
                after = out[(out > when) & (out < when + 0.5 * period)]
                if after.size == 0:
                    raise MeasurementError(f"{tap} does not follow its tap's {edge} crossing at {when:.4e} s")
                delays.append(after[0] - when)
            if not delays:
                raise MeasurementError(f"no {edge} crossing of the taps in the segment's second half")
            paths.append(np.mean(delays))
        skew[edge] = paths[0] - paths[1]
    return skew


def line_power(data, segment, period, vdd):
    t = data["time"]
    inside = t >= segment.stop - SWING_CYCLES * period
    current = data["vddline#branch"][inside]
    # ngspice gives a source that delivers power a negative current
    return -np.trapezoid(current, t[inside]) / np.ptp(t[inside]) * vdd


def whole_grid(band):
    """VC points and line delays of a curve that holds every point of the bench's grid; a curve
    with a point missing would show a flatter gain than the line has."""
    grid = expected_grid(band.vdd)
    missing = [vc for vc in grid if not np.any(np.abs(band.vc - vc) <= VC_TOLERANCE)]
    if missing:
        raise MeasurementError(f"no settled point at VC {', '.join(f'{vc:.2f}' for vc in missing)} V")
    return band.vc, 5 * band.cell_delay


def cell_spread(bands):
    """Worst spread of the five cell delays over the usable VC points of all bands."""
    worst = None
    for band in bands:
        lo, hi = band.usable
        inside = (band.vc >= lo - VC_TOLERANCE) & (band.vc <= hi + VC_TOLERANCE)
        if not np.any(inside):
            raise MeasurementError(f"no VC point within the usable range {lo:.2f} to {hi:.2f} V")
        spread = np.ptp(band.cells[inside], axis=1).max()
        worst = spread if worst is None else max(worst, spread)
    return worst


def delay_range(band):
    if band.vc.size < 2:
        raise MeasurementError(f"{band.vc.size} VC points, too few for a delay range")
    lo, hi = band.usable
    delay = band.cell_delay
    inside = delay[(band.vc > lo) & (band.vc < hi)]
    ends = np.interp([lo, hi], band.vc, delay)
    values = np.concatenate([ends, inside])
    return values.min(), values.max()


def edge_vc(band, side):
    """VC of the band's shortest (top) or longest (bottom) delay in the usable range."""
    lo, hi = band.usable
    delay = band.cell_delay
    inside = (band.vc > lo) & (band.vc < hi)
    vcs = np.concatenate([[lo, hi], band.vc[inside]])
    values = np.concatenate([np.interp([lo, hi], band.vc, delay), delay[inside]])
    return float(vcs[np.argmin(values) if side == "top" else np.argmax(values)])


class Edge(NamedTuple):
    frequency: float
    check: EdgeCheck  # the check that counts it
    searched: bool  # counted inwards of the outer check, which failed


def outer_check(checks, side):
    """The check at the outer end of the edge code's curve, the one on the grid furthest out."""
    grid = [check for check in checks if not check.searched]
    if not grid:
        return None
    return max(grid, key=lambda check: check.vc) if side == "top" else min(grid, key=lambda check: check.vc)


def swings(check):
    return check.swing is not None and check.swing >= SWING


def checked_edge(key, side, codes, checks):
    """The band edge and the check that counts it, else a MeasurementError saying why.

    Where the check at the outer end of the curve fails, the edge is the outermost point further
    in on the same code whose own check swings fully, at that point's own frequency.
    """
    code = EDGE_CODES[side]
    band = codes[code][key]
    low, high = band_reach(band.vc, band.cell_delay, *band.usable, BANDS[key])
    edge = high if side == "top" else low

    others = [band_reach(bands[key].vc, bands[key].cell_delay, *bands[key].usable, BANDS[key]) for bands in codes.values()]
    extreme = max(h for _, h in others) if side == "top" else min(lo for lo, _ in others)
    if not np.isclose(extreme, edge, rtol=1e-9):
        raise MeasurementError(f"the {side} edge lies at another code than the {code} that the deck checked")
    check = outer_check(checks or [], side)
    if check is None:
        raise MeasurementError("the deck ran no check")

    where = edge_vc(band, side)
    if abs(where - check.vc) > 0.05 + VC_TOLERANCE:
        raise MeasurementError(f"the edge lies at VC {where:.2f} V and the check ran at {check.vc:.2f} V")
    if check.frequency < edge * (1 - PRINT_TOLERANCE):
        raise MeasurementError(
            f"the check ran at {check.frequency / 1e6:.1f} MHz, below the edge's own {edge / 1e6:.1f} MHz"
        )
    if swings(check):
        return Edge(edge, check, False)

    above = check.frequency / edge - 1
    if above > CHECK_SLACK:
        reason = (f"{check.swing:.1f}% swing at {check.frequency / 1e6:.1f} MHz, {100 * above:.1f}% above the edge, "
                  "which cannot judge the edge itself")
    else:
        reason = f"the line swings only {check.swing:.1f}% at the edge's own frequency"

    # search inwards
    inner = [other for other in checks if other is not check
             and (other.vc < check.vc - VC_TOLERANCE if side == "top" else other.vc > check.vc + VC_TOLERANCE)]
    passing = []
    for other in inner:
        if not np.isfinite(other.point_delay) or not swings(other):
            continue
        own = CYCLES[key] / (5 * other.point_delay)
        if other.frequency >= own * (1 - PRINT_TOLERANCE):
            passing.append((other, own))
    if not passing:
        raise MeasurementError(f"{reason}, and none of the {len(inner)} points further in swings {SWING:.0f}%")
    best, own = min(passing, key=lambda item: abs(item[0].vc - check.vc))
    return Edge(own, best, True)


def vc_label(vc):
    return f"{vc:.2f}".replace("-", "m").replace(".", "p")


def figures(codes, checks=None, skews=(), power=None, stages=None):
    """Figures in print order, and the reasons for any left out.

    Band reach and gain ratio are taken over every code, each code's curve judged alone; a band
    edge counts only where its check at the edge's own frequency holds, or else at the outermost
    point further in on its code that swings fully at its own frequency. The cell match and the
    delay figures without a code suffix are those of code 2. A figure that cannot be computed is
    left out with its reason, so that the others are still printed and judged.
    """
    checks = checks or {}
    result = {}
    problems = []

    def attempt(name, compute):
        try:
            return compute()
        except MeasurementError as error:
            problems.append(f"{name}: {error}")
            return None

    # band reach, each code from its 400 MHz curve
    reach = {}
    for code, bands in codes.items():
        for key, band in bands.items():
            reach[key, code] = attempt(
                f"{key} band reach at code {code}",
                lambda: band_reach(band.vc, band.cell_delay, *band.usable, BANDS[key]),
            )

    # band edges, counted where their own frequency's check holds
    for key in BANDS:
        for side, name in (("top", "fmax"), ("bottom", "fmin")):
            found = checks.get((key, side), [])
            check = outer_check(found, side)
            edge = attempt(f"{key}_{name}_mhz", lambda: checked_edge(key, side, codes, found))
            if edge is not None:
                result[f"{key}_{name}_mhz"] = edge.frequency / 1e6
                result[f"{key}_{name}_searched"] = int(edge.searched)
                if edge.searched:
                    result[f"{key}_{name}_searched_vc"] = edge.check.vc
                    result[f"{key}_{name}_searched_swing_pct"] = edge.check.swing
            if check is not None:
                result[f"{key}_{side}_check_mhz"] = check.frequency / 1e6
                if check.swing is not None:
                    result[f"{key}_{side}_swing_pct"] = check.swing
                # the cell at the check's own frequency, and the edge it alone would give
                if np.isfinite(check.cell_delay):
                    result[f"{key}_{side}_check_cell_ps"] = check.cell_delay / PS
                    result[f"{key}_{name}_at_check_mhz"] = CYCLES[key] / (5 * check.cell_delay) / 1e6
    for code in codes:
        for key in BANDS:
            if reach[key, code] is not None:
                result[f"{key}_fmax_mhz_code{code}"] = reach[key, code][1] / 1e6
                result[f"{key}_fmin_mhz_code{code}"] = reach[key, code][0] / 1e6

    # gain ratio, worst code and band, each from its whole grid
    ratios = {}
    for code, bands in codes.items():
        for key, band in bands.items():
            ratios[key, code] = attempt(
                f"{key}_gain_ratio_code{code}",
                lambda: gain_ratio(*whole_grid(band), GAIN_LOW, GAIN_HIGH),
            )
    if None in ratios.values():
        problems.append("gain_ratio: not printed, because a code or band has no gain ratio")
    else:
        result["gain_ratio"] = max(ratios.values())
    for key in BANDS:
        found = [ratios[key, code] for code in codes]
        if None not in found:
            result[f"{key}_gain_ratio"] = max(found)
    for code in codes:
        for key in BANDS:
            if ratios[key, code] is not None:
                result[f"{key}_gain_ratio_code{code}"] = ratios[key, code]

    nominal = codes[NOMINAL_CODE]
    spread = attempt("cell_spread_ps", lambda: cell_spread(nominal.values()))
    if spread is not None:
        result["cell_spread_ps"] = spread * 1e12

    # stage rise and fall, 2T band, worst code
    if stages is not None:
        vdd = nominal["t2"].vdd
        found = {code: attempt(f"rise_fall_pct_code{code}", lambda: rise_fall(stages, vdd, code)) for code in codes}
        if None in found.values():
            problems.append("rise_fall_pct: not printed, because a code has no stage timing")
        else:
            result["rise_fall_pct"] = max(found.values())
        for code, value in found.items():
            if value is not None:
                result[f"rise_fall_pct_code{code}"] = value

    for key, band in nominal.items():
        found = attempt(f"{key}_dmin_ps", lambda: delay_range(band))
        if found is not None:
            result[f"{key}_dmin_ps"] = found[0] * 1e12
            result[f"{key}_dmax_ps"] = found[1] * 1e12

    # reference against feedback tap path, worst over every point
    if skews:
        worst = max(((segment, edge, value) for segment, skew in skews for edge, value in skew.items()),
                    key=lambda item: abs(item[2]))
        result["tap_skew_ps"] = abs(worst[2]) / PS
        for edge in ("rise", "fall"):
            result[f"tap_skew_{edge}_ps"] = max((skew[edge] for _, skew in skews), key=abs) / PS
    if power is not None:
        result["line_power_mw"] = power[0] * 1e3
        result["line_power_mhz"] = power[1] / 1e6

    # cell delay per VC point, code 2 without a suffix
    for code, bands in codes.items():
        suffix = "" if code == NOMINAL_CODE else f"_code{code}"
        for key, band in bands.items():
            labels = [vc_label(vc) for vc in band.vc]
            if len(set(labels)) != len(labels):
                problems.append(f"{key} cell delays at code {code}: VC points closer than 10 mV cannot be labelled")
                continue
            for label, delay in zip(labels, band.cell_delay):
                result[f"{key}_cell_ps{suffix}_vc{label}"] = delay * 1e12
    return result, problems


def write_table(path, codes, rows):
    with open(path, "w") as table:
        cells = ",".join(f"cell{k}_ps" for k in range(1, 6))
        table.write(f"band,code,vc,cell_delay_ps,{cells},cell_gain_ps_per_v,drift_pct\n")
        for key in BANDS:
            for code, bands in codes.items():
                band = bands[key]
                # a curve left with one point has no gain, and its row shows none
                gain = delay_gain(band.vc, band.cell_delay) if band.vc.size > 1 else [float("nan")] * band.vc.size
                for vc, delay, cells_row, slope in zip(band.vc, band.cell_delay, band.cells, gain):
                    settled = rows[key, code, vc]
                    values = ",".join(f"{d * 1e12:.4f}" for d in cells_row)
                    table.write(
                        f"{key},{code},{vc:.4f},{delay * 1e12:.4f},{values},{slope * 1e12:.4f},"
                        f"{100 * settled.drift:.4f}\n"
                    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quorum_taps.line")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")

    try:
        corner_vdd = os.environ.get("SIGNOFF_VDD")
        corner_vdd = None if corner_vdd is None else float(corner_vdd)
        run = read_run(args.folder, corner_vdd)
        result, problems = figures(run.codes, run.checks, run.skews, run.power, run.stages)
        problems = run.problems + problems
        write_table(Path(args.folder) / "line_table.csv", run.codes, run.rows)
    except (OSError, ValueError, WaveformError, MeasurementError) as error:
        print(f"quorum_taps.line: {error}", file=sys.stderr)
        return 1

    # A non-zero exit would void every figure of the run, so a figure that cannot be
    # computed is only left out, and its row fails as not measured.
    for problem in problems:
        print(f"quorum_taps.line: {problem}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0 if result else 1


if __name__ == "__main__":
    sys.exit(main())
