"""Band reach, gain ratio and cell delay table from the line bench."""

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
FILE_NAME = re.compile(r"^line_(t|t2)_(\d+)\.txt$")
TAPS = [(f"c{k}p", f"c{k}n") for k in range(6)]
VECTORS = ["time", "vc", "vdd"] + [name for pair in TAPS for name in pair]

VC_LOW = 0.3
HEADROOM = 0.4
GAIN_LOW = 0.3
GAIN_HIGH = 1.5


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


def band_files(folder):
    files = {band: [] for band in BANDS}
    for path in Path(folder).iterdir():
        match = FILE_NAME.match(path.name)
        if match:
            files[match.group(1)].append(path)
    for band, paths in files.items():
        if not paths:
            raise FileNotFoundError(f"{folder}: no line_{band}_NN.txt files for the {BANDS[band]} band")
    return files


def read_band(paths):
    points = []
    for path in paths:
        data = read_wrdata(path, VECTORS)
        taps = [(data[p], data[n]) for p, n in TAPS]
        delays = cell_delays(data["time"], taps)
        points.append((data["vc"].mean(), data["vdd"].mean(), delays.both))
    points.sort(key=lambda point: point[0])

    vc = np.array([point[0] for point in points])
    vdd = np.array([point[1] for point in points])
    if np.any(np.diff(vc) < VC_TOLERANCE):
        raise MeasurementError(f"two line files share a VC point: {np.round(vc, 4)}")
    if np.ptp(vdd) > 5e-3:
        raise MeasurementError(f"VDD differs between line files: {np.round(vdd, 4)}")
    return Band(vc, float(vdd.mean()), np.array([point[2] for point in points]))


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


def figures(bands):
    """Figures in print order, from a dict of Band keyed "t" and "t2"."""
    result = {}
    ratios = {}
    for key, band in bands.items():
        lo, hi = band.usable
        fmin, fmax = band_reach(band.vc, band.cell_delay, lo, hi, BANDS[key])
        result[f"{key}_fmax_mhz"] = fmax / 1e6
        result[f"{key}_fmin_mhz"] = fmin / 1e6
        ratios[key] = gain_ratio(band.vc, 5 * band.cell_delay, GAIN_LOW, GAIN_HIGH)

    result["gain_ratio"] = max(ratios.values())
    for key, ratio in ratios.items():
        result[f"{key}_gain_ratio"] = ratio
    result["cell_spread_ps"] = cell_spread(bands.values()) * 1e12

    for key, band in bands.items():
        dmin, dmax = delay_range(band)
        result[f"{key}_dmin_ps"] = dmin * 1e12
        result[f"{key}_dmax_ps"] = dmax * 1e12

    for key, band in bands.items():
        labels = [vc_label(vc) for vc in band.vc]
        if len(set(labels)) != len(labels):
            raise MeasurementError(f"VC points closer than 10 mV cannot be labelled: {band.vc}")
        for label, delay in zip(labels, band.cell_delay):
            result[f"{key}_cell_ps_vc{label}"] = delay * 1e12
    return result


def write_table(path, bands):
    with open(path, "w") as table:
        cells = ",".join(f"cell{k}_ps" for k in range(1, 6))
        table.write(f"band,vc,cell_delay_ps,{cells},cell_gain_ps_per_v\n")
        for key, band in bands.items():
            gain = delay_gain(band.vc, band.cell_delay)
            for vc, delay, cells_row, slope in zip(band.vc, band.cell_delay, band.cells, gain):
                values = ",".join(f"{d * 1e12:.4f}" for d in cells_row)
                table.write(f"{key},{vc:.4f},{delay * 1e12:.4f},{values},{slope * 1e12:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quorum_taps.line")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")

    try:
        files = band_files(args.folder)
        bands = {key: read_band(paths) for key, paths in files.items()}
        result = figures(bands)
        write_table(Path(args.folder) / "line_table.csv", bands)
    except (OSError, WaveformError, MeasurementError) as error:
        print(f"quorum_taps.line: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
