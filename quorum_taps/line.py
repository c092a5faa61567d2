"""Band reach, gain ratio and cell delay table from the line bench, over the range codes."""

import argparse
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .measure import (
    VC_TOLERANCE,
    MeasurementError,
    band_reach,
    cell_delays,
    delay_gain,
    gain_ratio,
)
from .waveform import WaveformError, read_wrdata

BANDS = {"t": "T", "t2": "2T"}
FILE_NAME = re.compile(r"^line_(t|t2)_(\d)_(\d+)\.txt$")
GRID_FILE = "line_grid.txt"
GRID_HEADER = ["band", "code", "point", "vc", "fin"]
TAPS = [(f"c{k}p", f"c{k}n") for k in range(6)]
VECTORS = ["time", "vc", "vdd"] + [name for pair in TAPS for name in pair]

CODES = (0, 1, 2, 3)
NOMINAL_CODE = 2
VC_LOW = 0.3
# Code 2 keeps the fine grid, the other codes share a coarse one.
VC_STEPS = {0: 0.3, 1: 0.3, 2: 0.1, 3: 0.3}
HEADROOM = 0.4
GAIN_LOW = 0.3
GAIN_HIGH = 1.5
VDD_TOLERANCE = 5e-3
# At the slow corner's long end the tap period still runs up to 0.7% long while the line
# settles, so this only catches a file from the wrong band or clock.
FREQUENCY_TOLERANCE = 0.02


class GridPoint(NamedTuple):
    band: str
    code: int
    point: str
    vc: float
    fin: float

    @property
    def file_name(self):
        return f"line_{self.band}_{self.code}_{self.point}.txt"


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


def read_grid(folder):
    path = Path(folder) / GRID_FILE
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, so the bench's VC grid is unknown")

    points = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        if not fields or (fields == GRID_HEADER and not points):
            continue
        try:
            if (
                len(fields) != 5 or fields[0] not in BANDS or fields[1] not in [str(code) for code in CODES]
                or not fields[2].isdigit()
            ):
                raise ValueError
            point = GridPoint(fields[0], int(fields[1]), fields[2], float(fields[3]), float(fields[4]))
        except ValueError:
            raise MeasurementError(
                f"{path}: line {number} is not 'band code point vc fin' with a code of 0 to 3: {text!r}"
            ) from None
        if not (np.isfinite(point.vc) and np.isfinite(point.fin) and point.fin > 0):
            raise MeasurementError(f"{path}: line {number} has an impossible VC or frequency")
        points.append(point)

    names = [point.file_name for point in points]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: {', '.join(repeated)} listed twice")
    for band, name in BANDS.items():
        if not any(point.band == band for point in points):
            raise MeasurementError(f"{path}: no points for the {name} band")
        for code in CODES:
            if not any(point.band == band and point.code == code for point in points):
                raise MeasurementError(f"{path}: no points for code {code} in the {name} band")

    # a line file the grid does not list belongs to another run
    strays = sorted(
        entry.name for entry in Path(folder).iterdir()
        if FILE_NAME.match(entry.name) and entry.name not in names
    )
    if strays:
        raise MeasurementError(f"{path}: does not list {', '.join(strays)}")
    return points


def bench_grid(vdd, step=VC_STEPS[NOMINAL_CODE]):
    # The deck steps VC from 0.3 V and replaces any step above VDD - 50 mV by VDD.
    grid = []
    k = 0
    while True:
        vc = round(VC_LOW + k * step, 6)
        if vc > vdd - 0.05 + 1e-6:
            break
        grid.append(vc)
        k += 1
    return np.array(grid + [vdd])


def check_grid(band, code, vc, vdd):
    expected = bench_grid(vdd, VC_STEPS[code])
    if vc.size != expected.size or np.any(np.abs(vc - expected) > VC_TOLERANCE):
        raise MeasurementError(
            f"{BANDS[band]} band VC points at code {code} {np.round(vc, 3).tolist()} are not the bench grid "
            f"{np.round(expected, 3).tolist()} at VDD {vdd:.3f} V"
        )


def read_band(folder, points):
    rows = []
    for point in points:
        path = Path(folder) / point.file_name
        data = read_wrdata(path, VECTORS)
        taps = [(data[p], data[n]) for p, n in TAPS]
        try:
            delays = cell_delays(data["time"], taps)
        except MeasurementError as error:
            raise MeasurementError(f"{path.name}: {error}") from None

        vc = data["vc"].mean()
        if abs(vc - point.vc) > VC_TOLERANCE:
            raise MeasurementError(f"{path.name}: VC is {vc:.4f} V, the grid says {point.vc:.4f} V")
        if abs(1 / delays.period - point.fin) > FREQUENCY_TOLERANCE * point.fin:
            raise MeasurementError(
                f"{path.name}: the input runs at {1e-6 / delays.period:.2f} MHz, "
                f"the grid says {point.fin / 1e6:.2f} MHz"
            )
        rows.append((vc, data["vdd"].mean(), delays.both))
    rows.sort(key=lambda row: row[0])

    vc = np.array([row[0] for row in rows])
    vdd = np.array([row[1] for row in rows])
    if np.ptp(vdd) > VDD_TOLERANCE:
        raise MeasurementError(f"VDD differs between line files: {np.round(vdd, 4)}")
    return Band(vc, float(vdd.mean()), np.array([row[2] for row in rows]))


def read_bands(folder, corner_vdd=None):
    """Bands keyed by code, then by "t" and "t2"."""
    points = read_grid(folder)
    codes = {}
    for code in CODES:
        codes[code] = {}
        for band in BANDS:
            chosen = [point for point in points if point.band == band and point.code == code]
            codes[code][band] = read_band(folder, chosen)

    # Every band and code sees the same supply, and it must be the corner's.
    supplies = [band.vdd for bands in codes.values() for band in bands.values()]
    if corner_vdd is not None:
        supplies.append(corner_vdd)
    if np.ptp(supplies) > VDD_TOLERANCE:
        raise MeasurementError(f"VDD differs between bands, codes or from the corner: {np.round(supplies, 4)}")
    for code, bands in codes.items():
        for key, band in bands.items():
            check_grid(key, code, band.vc, band.vdd)
    return codes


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
    lo, hi = band.usable
    delay = band.cell_delay
    inside = delay[(band.vc > lo) & (band.vc < hi)]
    ends = np.interp([lo, hi], band.vc, delay)
    values = np.concatenate([ends, inside])
    return values.min(), values.max()


def vc_label(vc):
    return f"{vc:.2f}".replace("-", "m").replace(".", "p")


def figures(codes):
    """Figures in print order from Bands keyed by code, then "t" and "t2", and the reasons for any left out.

    Band reach and gain ratio are taken over every code, each code's curve judged alone; the
    cell match and the delay figures without a code suffix are those of code 2. A figure that
    cannot be computed is left out with its reason, so that the others are still printed and judged.
    """
    result = {}
    problems = []

    def attempt(name, compute):
        try:
            return compute()
        except MeasurementError as error:
            problems.append(f"{name}: {error}")
            return None

    # band reach, every code
    reach = {}
    for code, bands in codes.items():
        for key, band in bands.items():
            reach[key, code] = attempt(
                f"{key} band reach at code {code}",
                lambda: band_reach(band.vc, band.cell_delay, *band.usable, BANDS[key]),
            )
    for key in BANDS:
        found = [reach[key, code] for code in codes]
        if None in found:
            problems.append(f"{key}_fmax_mhz, {key}_fmin_mhz: not printed, because a code has no reach")
            continue
        result[f"{key}_fmax_mhz"] = max(high for low, high in found) / 1e6
        result[f"{key}_fmin_mhz"] = min(low for low, high in found) / 1e6
    for code in codes:
        for key in BANDS:
            if reach[key, code] is not None:
                result[f"{key}_fmax_mhz_code{code}"] = reach[key, code][1] / 1e6
                result[f"{key}_fmin_mhz_code{code}"] = reach[key, code][0] / 1e6

    # gain ratio, worst code and band
    ratios = {}
    for code, bands in codes.items():
        for key, band in bands.items():
            ratios[key, code] = attempt(
                f"{key}_gain_ratio_code{code}",
                lambda: gain_ratio(band.vc, 5 * band.cell_delay, GAIN_LOW, GAIN_HIGH),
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

    for key, band in nominal.items():
        dmin, dmax = delay_range(band)
        result[f"{key}_dmin_ps"] = dmin * 1e12
        result[f"{key}_dmax_ps"] = dmax * 1e12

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


def write_table(path, codes):
    with open(path, "w") as table:
        cells = ",".join(f"cell{k}_ps" for k in range(1, 6))
        table.write(f"band,code,vc,cell_delay_ps,{cells},cell_gain_ps_per_v\n")
        for key in BANDS:
            for code, bands in codes.items():
                band = bands[key]
                gain = delay_gain(band.vc, band.cell_delay)
                for vc, delay, cells_row, slope in zip(band.vc, band.cell_delay, band.cells, gain):
                    values = ",".join(f"{d * 1e12:.4f}" for d in cells_row)
                    table.write(f"{key},{code},{vc:.4f},{delay * 1e12:.4f},{values},{slope * 1e12:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quorum_taps.line")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")

    try:
        corner_vdd = os.environ.get("SIGNOFF_VDD")
        corner_vdd = None if corner_vdd is None else float(corner_vdd)
        codes = read_bands(args.folder, corner_vdd)
        result, problems = figures(codes)
        write_table(Path(args.folder) / "line_table.csv", codes)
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
