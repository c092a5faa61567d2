import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import edge_wave, write_wrdata
from quorum_taps import line
from quorum_taps.line import Band, EdgeCheck, cell_spread, checked_edge, delay_range, figures, settled_cells
from quorum_taps.measure import MeasurementError

PS = 1e-12
NS = 1e-9
VDD = 1.8
PERIOD = 2.5e-9
STEP = 20 * PS
RAMP = 100 * PS
SEGMENT = 35 * NS
GRID = np.array([0.3, 0.8, 1.4, 1.5])

# Each code scales the delay and bends it by its own amount, so every code has its own gain ratio.
SCALE = {0: 1.3, 1: 1.15, 2: 1.0, 3: 0.85}
BEND = {"t": {0: 20, 1: 35, 2: 50, 3: 80}, "t2": {0: 10, 1: 15, 2: 20, 3: 30}}
BASE = {"t": 560, "t2": 820}
SLOPE = {"t": 100, "t2": 120}
# cells 1 and 5 of code 2 run 3 ps short and long at every point
OFFSETS = np.array([-3, 0, 0, 0, 3]) * PS
# each point starts 40 ps off its settled delay and settles with 2 ns, well before its end
KICK = 40 * PS
TAU = 2 * NS
PATHS = {"tap0": (40 * PS, 44 * PS), "tap5": (38.5 * PS, 44.5 * PS)}


def settled(band, code, vc):
    return SCALE[code] * (BASE[band] - SLOPE[band] * vc - BEND[band][code] * vc**2) * PS


def cell_offsets(code):
    return OFFSETS if code == 2 else np.zeros(5)


class Record:
    """A line bench run built edge by edge: each point a transient of its own from time 0, with
    its edge check, if any, running on in the same transient at its own frequency."""

    def __init__(self):
        self.rows = ["kind band code vc fin run start stop"]
        self.runs = []

    def segment(self, kind, band, code, vc, fin, cells, swing=1.0, length=SEGMENT, kick=KICK, creep=0.0,
                shares=(0.45, 0.45)):
        # shares place stage 1's output crossing within the cell, on the input's rising and
        # falling edge
        if kind in ("point", "search"):
            self.runs.append({"clock": ([], []), "taps": [([], []) for _ in range(6)], "spans": [], "now": 0.0,
                              "shares": shares})
        run = self.runs[-1]
        start = run["now"]
        stop = start + length
        period = 1 / fin
        # as in the deck, the clock runs up to the segment's end, and the edges still in the line
        # drain after it
        drain = 5 * max(cells) + period + 0.5 * NS
        last = stop - period
        run["now"] = stop + drain
        rises = np.arange(start + 0.3 * NS, last, period)
        # creep lengthens every cell by that much more on each cycle
        for number, rise in enumerate(rises):
            fall = rise + period / 2
            run["clock"][0].append(rise)
            run["clock"][1].append(fall)
            for edge, when in ((0, rise + 300 * PS), (1, fall + 300 * PS)):
                run["taps"][0][edge].append(when)
                for k in range(5):
                    when = when + cells[k] + kick * np.exp(-(when - start) / TAU) + creep * number
                    run["taps"][k + 1][edge].append(when)
        self.rows.append(f"{kind} {band} {code} {vc:g} {fin:.6e} {len(self.runs)} {start:.6e} {stop:.6e}")
        run["spans"].append((start, stop, vc, VDD if band == "t2" else 0.0, swing))

    def write(self, folder):
        for number, run in enumerate(self.runs, 1):
            t = np.arange(0, run["now"] + NS, STEP)
            columns = {"time": t}
            columns["v(vc)"] = np.zeros_like(t)
            columns["v(band)"] = np.zeros_like(t)
            swing = np.ones_like(t)
            for start, stop, vc, band, share in run["spans"]:
                inside = (t >= start - 0.5 * STEP) & (t <= stop + 0.5 * STEP)
                columns["v(vc)"][inside] = vc
                columns["v(band)"][inside] = band
                swing[(t >= start) & (t <= stop)] = share
            columns["v(vdd)"] = np.full_like(t, VDD)
            columns["v(clk_in)"] = edge_wave(t, *run["clock"], 0, VDD, RAMP)
            for k in range(6):
                vp = edge_wave(t, *run["taps"][k], 0, VDD, RAMP)
                columns[f"v(c{k}p)"] = vp
                columns[f"v(c{k}n)"] = VDD - vp
            for name, tap in (("tap0", 0), ("tap5", 5)):
                (rise_path, fall_path) = PATHS[name]
                rises = np.array(run["taps"][tap][0]) + rise_path
                falls = np.array(run["taps"][tap][1]) + fall_path
                columns[f"v({name})"] = edge_wave(t, rises, falls, 0, VDD, RAMP)
            columns["i(vddline)"] = np.full_like(t, -1e-3)
            # stage 1 inverts its cell's input, partway to the cell's output edge
            on_rise, on_fall = run["shares"]
            for k in range(1, 6):
                before, after = run["taps"][k - 1], run["taps"][k]
                falls = np.array(before[0]) + on_rise * (np.array(after[0]) - np.array(before[0]))
                rises = np.array(before[1]) + on_fall * (np.array(after[1]) - np.array(before[1]))
                middle = VDD / 2 + swing * (edge_wave(t, rises, falls, 0, VDD, RAMP) - VDD / 2)
                columns[f"xline.xc{k}.midn"] = middle
                columns[f"xline.xc{k}.midp"] = VDD - middle
            write_wrdata(folder / f"line_run_{number}.txt", columns)
        (folder / "line_segments.txt").write_text("\n".join(self.rows) + "\n")


PLANS = {
    "t": [(0, [0], "bottom"), (0, [1, 2, 3], None), (1, [0, 1, 2, 3], None), (2, [0, 1, 2, 3], None),
          (3, [0, 1, 2], "top"), (3, [3], None)],
    "t2": [(3, [3, 2], "top"), (3, [1, 0], None), (2, [0, 1, 2, 3], None), (1, [3, 2, 1, 0], None),
           (0, [0], "bottom"), (0, [1, 2, 3], None)],
}


# stage 1's share of the cell on the input's rising and falling edge, 2T band, by code
SHARES = {0: (0.40, 0.50), 1: (0.45, 0.45), 2: (0.47, 0.43), 3: (0.44, 0.46)}


def stage_mismatch(on_rise, on_fall):
    # stage 1 against its own input, then stage 2 against stage 1's output, percent of the mean
    first = abs(on_rise - on_fall) / (on_rise + on_fall) * 200
    second = abs(on_rise - on_fall) / (2 - on_rise - on_fall) * 200
    return max(first, second)


def edge_frequency(band, code, vc):
    return line.CYCLES[band] / (5 * settled(band, code, vc))


def build(folder, swings=None, check_factor=1.01, grid=GRID, skip=(), searches=()):
    """The bench's plan at VDD 1.8 V; swings maps (band, side) to the mid-node swing at its check,
    and each search (band, side, VC, swing) adds a point off the grid with its own check."""
    swings = swings or {}
    record = Record()
    for band in ("t", "t2"):
        for code, points, check in PLANS[band]:
            for index in points:
                vc = grid[index]
                if (band, code, vc) in skip:
                    continue
                cells = settled(band, code, vc) + cell_offsets(code)
                # points end where the deck's 5 ns settling steps leave them
                length = 25 * NS if vc > 1.1 else SEGMENT
                shares = SHARES[code] if band == "t2" else (0.45, 0.45)
                record.segment("point", band, code, vc, 400e6, cells, length=length, shares=shares)
            if check:
                vc = grid[points[-1]]
                fin = check_factor * edge_frequency(band, code, vc)
                cells = np.full(5, settled(band, code, vc))
                record.segment(check, band, code, vc, fin, cells, swings.get((band, check), 1.0),
                               length=8 / fin + 2 * NS, kick=0)
    for band, side, vc, swing in searches:
        code = line.EDGE_CODES[side]
        shares = SHARES[code] if band == "t2" else (0.45, 0.45)
        record.segment("search", band, code, vc, 400e6, np.full(5, settled(band, code, vc)), shares=shares)
        fin = check_factor * edge_frequency(band, code, vc)
        record.segment(side, band, code, vc, fin, np.full(5, settled(band, code, vc)), swing,
                       length=8 / fin + 2 * NS, kick=0)
    record.write(folder)
    return folder


@pytest.fixture(scope="module")
def line_source(tmp_path_factory):
    return build(tmp_path_factory.mktemp("line"))


@pytest.fixture
def line_folder(line_source, tmp_path):
    return shutil.copytree(line_source, tmp_path / "run")


def parse(output):
    return {name: float(value) for name, value in (text.split(" = ") for text in output.splitlines())}


def run_cli(folder, root, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    run = subprocess.run(
        [sys.executable, "-B", "-m", "quorum_taps.line"],
        cwd=root, env=environment, capture_output=True, text=True, timeout=300,
    )
    return run, parse(run.stdout)


def gain(band, code, vc):
    return SCALE[code] * (SLOPE[band] + 2 * BEND[band][code] * vc)


def expected_gain_ratio(band, code):
    # secants at the ends, central differences inside, on the grid 0.3, 0.8, 1.4, 1.5 V
    def delay(vc):
        return settled(band, code, vc)

    slopes = np.abs([
        (delay(0.8) - delay(0.3)) / 0.5,
        (delay(1.4) - delay(0.3)) / 1.1,
        (delay(1.5) - delay(0.8)) / 0.7,
        (delay(1.5) - delay(1.4)) / 0.1,
    ])
    return slopes.max() / slopes.min()


def read_point(folder, cells, creep=0.0, kick=KICK):
    record = Record()
    record.segment("point", "t", 2, 0.3, 400e6, cells, kick=kick, creep=creep)
    record.write(folder)
    segment = line.read_segments(folder)[0]
    data = line.read_wrdata(folder / "line_run_1.txt", line.VECTORS)
    return settled_cells(data, segment, PERIOD)


def test_point_reads_its_last_chains(tmp_path):
    # cells 3 ps apart, and a start 40 ps off that has died away by the end
    cells = np.array([494, 497, 500, 503, 506]) * PS
    settled = read_point(tmp_path, cells)
    np.testing.assert_allclose(settled.cells, cells, atol=0.05 * PS)
    assert abs(settled.drift) < 1e-4


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_drift_limit_edges(tmp_path, share, passes):
    # a creep c a cycle moves the line by about 2 c over the last two cycles
    cells = np.full(5, 500 * PS)
    creep = share * line.DRIFT_LIMIT * 500 * PS / 2
    if passes:
        settled = read_point(tmp_path, cells, creep=creep, kick=0)
        assert settled.drift == pytest.approx(share * line.DRIFT_LIMIT, rel=0.05)
    else:
        with pytest.raises(MeasurementError, match="still moves"):
            read_point(tmp_path, cells, creep=creep, kick=0)


def test_line_cli_end_to_end(line_folder, root):
    run, printed = run_cli(line_folder, root)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""

    # band edges from the settled delays, each checked at its own frequency
    for band in ("t", "t2"):
        assert printed[f"{band}_fmax_mhz"] == pytest.approx(edge_frequency(band, 3, 1.4) / 1e6, rel=2e-4)
        assert printed[f"{band}_fmin_mhz"] == pytest.approx(edge_frequency(band, 0, 0.3) / 1e6, rel=2e-4)
        assert printed[f"{band}_top_swing_pct"] == pytest.approx(100, abs=0.5)
        assert printed[f"{band}_top_check_mhz"] == pytest.approx(1.01 * edge_frequency(band, 3, 1.4) / 1e6, rel=1e-4)
        assert printed[f"{band}_top_check_cell_ps"] == pytest.approx(settled(band, 3, 1.4) / PS, abs=0.1)
        assert printed[f"{band}_fmin_at_check_mhz"] == pytest.approx(edge_frequency(band, 0, 0.3) / 1e6, rel=2e-4)
        for code in range(4):
            assert printed[f"{band}_fmax_mhz_code{code}"] == pytest.approx(
                edge_frequency(band, code, 1.4) / 1e6, rel=2e-4)
            assert printed[f"{band}_gain_ratio_code{code}"] == pytest.approx(expected_gain_ratio(band, code), rel=2e-3)
    assert printed["gain_ratio"] == pytest.approx(expected_gain_ratio("t", 3), rel=2e-3)

    # code 2 alone spreads by 6 ps, and the tap paths differ by 1.5 ps rising and -0.5 ps falling
    assert printed["cell_spread_ps"] == pytest.approx(6, abs=0.05)
    for code in range(4):
        assert printed[f"rise_fall_pct_code{code}"] == pytest.approx(stage_mismatch(*SHARES[code]), abs=0.05)
    assert printed["rise_fall_pct"] == pytest.approx(stage_mismatch(0.40, 0.50), abs=0.05)
    assert printed["tap_skew_ps"] == pytest.approx(1.5, abs=0.05)
    assert printed["tap_skew_rise_ps"] == pytest.approx(1.5, abs=0.05)
    assert printed["tap_skew_fall_ps"] == pytest.approx(-0.5, abs=0.05)
    assert printed["line_power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert printed["t_cell_ps_vc0p30"] == pytest.approx(settled("t", 2, 0.3) / PS, abs=0.05)
    assert printed["t2_cell_ps_code0_vc1p50"] == pytest.approx(settled("t2", 0, 1.5) / PS, abs=0.05)

    table = (line_folder / "line_table.csv").read_text().splitlines()
    assert len(table) == 1 + 2 * 4 * 4
    row = dict(zip(table[0].split(","), table[1].split(",")))
    assert float(row["cell_delay_ps"]) == pytest.approx(settled("t", 0, 0.3) / PS, abs=0.05)


def test_line_cli_wrong_corner_supply_fails(line_folder, root):
    run, printed = run_cli(line_folder, root, vdd="1.71")
    assert run.returncode != 0
    assert printed == {}
    assert "VDD" in run.stderr


@pytest.mark.parametrize("band, side, name", [("t2", "bottom", "t2_fmin_mhz"), ("t", "top", "t_fmax_mhz")])
def test_edge_without_full_swing_is_not_counted(tmp_path, root, band, side, name):
    build(tmp_path, swings={(band, side): 0.85})
    run, printed = run_cli(tmp_path, root)
    assert run.returncode == 0, run.stderr
    assert name not in printed
    assert printed[f"{band}_{side}_swing_pct"] == pytest.approx(85, abs=0.5)
    assert "swings only 85.0%" in run.stderr
    other = "t_fmin_mhz" if name != "t_fmin_mhz" else "t2_fmin_mhz"
    assert other in printed


@pytest.mark.parametrize("searches", [
    [("t2", "top", 0.95, 1.0), ("t2", "top", 1.1, 0.95), ("t2", "top", 1.25, 0.88)],
    [("t2", "top", 1.25, 0.88), ("t2", "top", 1.1, 0.95), ("t2", "top", 0.95, 1.0)],
])
def test_failed_edge_takes_the_outermost_full_swing_further_in(tmp_path, root, searches):
    build(tmp_path, swings={("t2", "top"): 0.85}, searches=searches)
    run, printed = run_cli(tmp_path, root)
    assert run.returncode == 0, run.stderr
    assert printed["t2_fmax_mhz"] == pytest.approx(edge_frequency("t2", 3, 1.1) / 1e6, rel=2e-4)
    assert printed["t2_fmax_searched"] == 1
    assert printed["t2_fmax_searched_vc"] == pytest.approx(1.1)
    assert printed["t2_fmax_searched_swing_pct"] == pytest.approx(95, abs=0.5)
    # the outer check is still the one reported as the check
    assert printed["t2_top_swing_pct"] == pytest.approx(85, abs=0.5)
    assert printed["t_fmax_searched"] == 0
    assert printed["t2_fmin_mhz"] == pytest.approx(edge_frequency("t2", 0, 0.3) / 1e6, rel=2e-4)


def test_failed_edge_with_no_full_swing_further_in_has_no_figure(tmp_path, root):
    searches = [("t2", "bottom", 0.8, 0.89), ("t2", "bottom", 0.55, 0.88), ("t2", "bottom", 0.425, 0.87)]
    build(tmp_path, swings={("t2", "bottom"): 0.85}, searches=searches)
    run, printed = run_cli(tmp_path, root)
    assert run.returncode == 0, run.stderr
    assert "t2_fmin_mhz" not in printed
    assert "t2_fmin_searched" not in printed
    assert "none of the 3 points further in swings 90%" in run.stderr
    assert "t2_fmax_mhz" in printed


def test_passing_edge_ignores_its_search(tmp_path, root):
    build(tmp_path, searches=[("t", "bottom", 0.55, 1.0)])
    run, printed = run_cli(tmp_path, root)
    assert run.returncode == 0, run.stderr
    assert printed["t_fmin_mhz"] == pytest.approx(edge_frequency("t", 0, 0.3) / 1e6, rel=2e-4)
    assert printed["t_fmin_searched"] == 0


def test_garbled_search_record_fails(tmp_path, root):
    build(tmp_path, swings={("t2", "top"): 0.85}, searches=[("t2", "top", 1.1, 0.95)])
    last = max(tmp_path.glob("line_run_*.txt"), key=lambda path: int(path.stem.split("_")[-1]))
    rows = last.read_text().splitlines()
    last.write_text("\n".join(rows[: len(rows) // 2] + ["1.0e-8 0.5 garbled"]) + "\n")
    run, printed = run_cli(tmp_path, root)
    assert run.returncode != 0
    assert printed == {}
    assert last.name in run.stderr


def check_codes():
    codes = {}
    for code in range(4):
        codes[code] = {}
        for band in ("t", "t2"):
            cells = np.array([settled(band, code, vc) + cell_offsets(code) for vc in GRID])
            codes[code][band] = Band(GRID, VDD, cells)
    return codes


@pytest.mark.parametrize("swing, factor, passes", [(90.1, 1.02, True), (89.9, 1.02, False), (95, 0.999, False),
                                                   (95, 1.0, True)])
def test_checked_edge_limits(swing, factor, passes):
    codes = check_codes()
    edge = edge_frequency("t2", 3, 1.4)
    check = EdgeCheck(factor * edge, swing, 500 * PS, 1.4)
    if passes:
        assert checked_edge("t2", "top", codes, [check]).frequency == pytest.approx(edge, rel=1e-6)
    else:
        with pytest.raises(MeasurementError):
            checked_edge("t2", "top", codes, [check])


@pytest.mark.parametrize("factor, words", [(1.04, "swings only"), (1.06, "cannot judge")])
def test_failed_check_far_above_the_edge_says_so(factor, words):
    codes = check_codes()
    check = EdgeCheck(factor * edge_frequency("t", 0, 0.3), 80, 600 * PS, 0.3)
    with pytest.raises(MeasurementError, match=words):
        checked_edge("t", "bottom", codes, [check])


def inner_check(band, code, vc, swing, factor=1.01, searched=True):
    delay = settled(band, code, vc)
    return EdgeCheck(factor * edge_frequency(band, code, vc), swing, delay, vc, searched, delay)


@pytest.mark.parametrize("order", [1, -1])
def test_checked_edge_takes_the_outermost_passing_point(order):
    codes = check_codes()
    outer = EdgeCheck(1.01 * edge_frequency("t2", 0, 0.3), 89.9, 900 * PS, 0.3)
    inner = [inner_check("t2", 0, 0.8, 95, searched=False), inner_check("t2", 0, 0.425, 90.2),
             inner_check("t2", 0, 0.55, 93)]
    edge = checked_edge("t2", "bottom", codes, [outer] + inner[::order])
    assert edge.searched
    assert edge.check.vc == pytest.approx(0.425)
    assert edge.frequency == pytest.approx(edge_frequency("t2", 0, 0.425), rel=1e-9)


def test_checked_edge_takes_the_grid_point_further_in():
    codes = check_codes()
    outer = EdgeCheck(1.01 * edge_frequency("t2", 3, 1.4), 88, 300 * PS, 1.4)
    edge = checked_edge("t2", "top", codes, [inner_check("t2", 3, 0.8, 92, searched=False), outer])
    assert edge.searched
    assert edge.frequency == pytest.approx(edge_frequency("t2", 3, 0.8), rel=1e-9)


@pytest.mark.parametrize("factor, swing, delay, passes", [
    (1.0, 90.0, None, True), (0.999, 95, None, False), (1.01, 89.99, None, False), (1.01, 95, float("nan"), False),
])
def test_inner_point_limits(factor, swing, delay, passes):
    codes = check_codes()
    outer = EdgeCheck(1.01 * edge_frequency("t2", 3, 1.4), 88, 300 * PS, 1.4)
    inner = inner_check("t2", 3, 1.1, swing, factor)
    if delay is not None:
        inner = inner._replace(point_delay=delay)
    if passes:
        assert checked_edge("t2", "top", codes, [outer, inner]).frequency == pytest.approx(
            edge_frequency("t2", 3, 1.1), rel=1e-9)
    else:
        with pytest.raises(MeasurementError, match="none of the 1 points further in"):
            checked_edge("t2", "top", codes, [outer, inner])


def test_point_outside_the_failed_check_is_not_counted():
    codes = check_codes()
    outer = EdgeCheck(1.01 * edge_frequency("t2", 0, 0.3), 85, 900 * PS, 0.3)
    with pytest.raises(MeasurementError, match="none of the 0 points further in"):
        checked_edge("t2", "bottom", codes, [outer, inner_check("t2", 0, 0.2, 99)])


def test_check_at_another_vc_is_refused():
    codes = check_codes()
    check = EdgeCheck(1.02 * edge_frequency("t", 3, 1.4), 99, 400 * PS, 0.8)
    with pytest.raises(MeasurementError, match="check ran at 0.80 V"):
        checked_edge("t", "top", codes, [check])


@pytest.mark.parametrize("fastest", [1, 2])
def test_edge_at_an_unchecked_code_is_refused(fastest):
    codes = check_codes()
    faster = Band(GRID, VDD, codes[3]["t"].cells * 0.9)
    codes[fastest]["t"] = faster
    check = EdgeCheck(1.02 * edge_frequency("t", 3, 1.4), 99, 400 * PS, 1.4)
    with pytest.raises(MeasurementError, match="another code"):
        checked_edge("t", "top", codes, [check])


def test_missing_check_is_refused():
    with pytest.raises(MeasurementError, match="no check"):
        checked_edge("t", "top", check_codes(), None)


def test_figures_without_checks_leave_edges_out():
    result, problems = figures(check_codes())
    assert "t_fmax_mhz" not in result
    assert any("t_fmax_mhz" in problem for problem in problems)
    assert result["t_fmax_mhz_code3"] == pytest.approx(edge_frequency("t", 3, 1.4) / 1e6, rel=1e-9)


def test_missing_point_leaves_its_curve_out(tmp_path, root):
    build(tmp_path, skip={("t2", 1, 0.8)})
    segments = tmp_path / "line_segments.txt"
    rows = segments.read_text().splitlines()
    run, printed = run_cli(tmp_path, root)
    assert run.returncode != 0
    assert "bench grid" in run.stderr
    assert len(rows) == 1 + 31 + 4


def test_line_cli_missing_segments_fails(line_folder, capsys):
    (line_folder / "line_segments.txt").unlink()
    assert line.main([str(line_folder)]) != 0
    assert "line_segments.txt" in capsys.readouterr().err


def test_line_cli_missing_run_fails(line_folder, capsys):
    (line_folder / "line_run_7.txt").unlink()
    assert line.main([str(line_folder)]) != 0
    assert "line_run_7.txt" in capsys.readouterr().err


@pytest.mark.parametrize(
    "row",
    [
        "point t 2 0.5 4e8 1 1e-9", "dot t 2 0.5 4e8 1 1e-9 2e-9", "point t3 2 0.5 4e8 1 1e-9 2e-9",
        "point t 4 0.5 4e8 1 1e-9 2e-9", "point t 12 0.5 4e8 1 1e-9 2e-9", "point t x 0.5 4e8 1 1e-9 2e-9",
        "point t 2 half 4e8 1 1e-9 2e-9", "point t 2 0.5 -4e8 1 1e-9 2e-9", "point t 2 0.5 4e8 1 2e-9 1e-9",
        "point t 2 0.5 4e8 1 1e-9 nan", "point t 2 0.5 4e8 one 1e-9 2e-9", "point t 2 0.5 4e8 1 -1e-9 2e-9",
        "top t 2 0.5 6e8 1 1e-9 2e-9",
    ],
)
def test_garbled_segments_fail(tmp_path, row):
    (tmp_path / "line_segments.txt").write_text("kind band code vc fin run start stop\n" + row + "\n")
    with pytest.raises(MeasurementError, match="line_segments.txt"):
        line.read_segments(tmp_path)


def test_overlapping_segments_fail(tmp_path, cases):
    shutil.copy(cases / "line_segments_overlap.txt", tmp_path / "line_segments.txt")
    with pytest.raises(MeasurementError, match="before the segment above"):
        line.read_segments(tmp_path)


@pytest.mark.parametrize(
    "rows, words",
    [
        (["point t 0 0.3 4e8 2 0 3.5e-8", "point t 0 0.8 4e8 2 0 3.5e-8"], "new transient"),
        (["point t 0 0.3 4e8 1 0 3.5e-8", "bottom t 0 0.3 3e8 2 3.5e-8 5e-8"], "follows no point"),
        (["point t 0 0.3 4e8 1 0 3.5e-8", "bottom t 0 0.8 3e8 1 3.5e-8 5e-8"], "another band, code or VC"),
        (["point t 0 0.3 4e8 1 0 3.5e-8", "bottom t2 0 0.3 3e8 1 3.5e-8 5e-8"], "another band, code or VC"),
        (["search t2 3 1.1 4e8 1 0 3e-8", "top t2 3 1.0 1e9 1 3e-8 4e-8"], "another band, code or VC"),
        (["search t2 3 1.1 4e8 1 0 3e-8", "search t2 3 1.0 4e8 1 0 3e-8"], "new transient"),
    ],
)
def test_segments_out_of_order_fail(tmp_path, rows, words):
    (tmp_path / "line_segments.txt").write_text("\n".join(["kind band code vc fin run start stop"] + rows) + "\n")
    with pytest.raises(MeasurementError, match=words):
        line.read_segments(tmp_path)


def test_check_after_its_point_is_read(tmp_path):
    rows = ["kind band code vc fin run start stop", "point t 0 0.3 4e8 1 0 3.5e-8",
            "bottom t 0 0.3 3.2e8 1 3.5e-8 5.5e-8", "point t 0 0.8 4e8 2 0 3.5e-8"]
    (tmp_path / "line_segments.txt").write_text("\n".join(rows) + "\n")
    segments = line.read_segments(tmp_path)
    assert [(segment.kind, segment.run) for segment in segments] == [("point", 1), ("bottom", 1), ("point", 2)]
    assert segments[1].fin == pytest.approx(3.2e8)


def test_plan_with_a_missing_check_fails():
    segments = [line.Segment("point", band, code, vc, 400e6, 1, 0, 1)
                for band in ("t", "t2") for code in range(4) for vc in GRID]
    segments.append(line.Segment("top", "t", 3, 1.4, 6e8, 1, 1, 2))
    segments.append(line.Segment("bottom", "t", 0, 0.3, 3e8, 1, 1, 2))
    segments.append(line.Segment("top", "t2", 3, 1.4, 8e8, 1, 1, 2))
    with pytest.raises(MeasurementError, match="2T band needs bottom edge checks"):
        line.check_plan(segments, VDD)


def grid_segments():
    segments = [line.Segment("point", band, code, vc, 400e6, 1, 0, 1)
                for band in ("t", "t2") for code in range(4) for vc in GRID]
    for band in ("t", "t2"):
        segments.append(line.Segment("top", band, 3, 1.4, 6e8, 1, 1, 2))
        segments.append(line.Segment("bottom", band, 0, 0.3, 3e8, 1, 1, 2))
    return segments


@pytest.mark.parametrize("extra, words", [
    ([line.Segment("search", "t2", 3, 1.7, 400e6, 2, 0, 1)], "off the usable range"),
    ([line.Segment("search", "t2", 0, 0.2, 400e6, 2, 0, 1)], "off the usable range"),
    ([line.Segment("search", "t2", 2, 1.1, 400e6, 2, 0, 1), line.Segment("top", "t2", 2, 1.1, 1e9, 2, 1, 2)],
     "top edge checks at code 3 only"),
    ([line.Segment("search", "t", 0, 0.55, 500e6, 2, 0, 1)], "runs at 500.0 MHz"),
])
def test_plan_with_a_bad_search_fails(extra, words):
    line.check_plan(grid_segments(), VDD)
    with pytest.raises(MeasurementError, match=words):
        line.check_plan(grid_segments() + extra, VDD)


@pytest.mark.parametrize("vdd, third", [(1.71, 1.31), (1.8, 1.4), (1.89, 1.15)])
def test_grid_at_corners(vdd, third):
    np.testing.assert_allclose(line.expected_grid(vdd), [0.3, 0.8, third, 1.5])


def test_garbled_run_fails(line_folder, capsys):
    path = line_folder / "line_run_3.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert line.main([str(line_folder)]) != 0
    assert "line_run_3.txt" in capsys.readouterr().err


def test_missing_stage_node_fails(line_folder, capsys):
    path = line_folder / "line_run_5.txt"
    path.write_text(path.read_text().replace("xline.xc3.midp", "xline.xc3.mid", 1))
    assert line.main([str(line_folder)]) != 0
    assert "xline.xc3.midp" in capsys.readouterr().err


def test_line_cli_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        line.main([])
    assert exit_info.value.code != 0


def band(delay, spread_at=None, spread=0.0):
    cells = np.tile(delay(GRID)[:, None], (1, 5))
    if spread_at is not None:
        index = int(np.argmin(np.abs(GRID - spread_at)))
        cells[index] += np.array([-0.5, 0, 0, 0, 0.5]) * spread
    return Band(GRID, 1.8, cells)


def t_curve(vc):
    return settled("t", 2, vc)


def t2_curve(vc):
    return settled("t2", 2, vc)


@pytest.mark.parametrize("first, second", [(4 * PS, 9 * PS), (9 * PS, 4 * PS)])
def test_cell_spread_worst_of_bands(first, second):
    bands = [band(t_curve, 0.3, first), band(t2_curve, 1.4, second)]
    assert cell_spread(bands) == pytest.approx(9 * PS)


def test_cell_spread_ignores_points_outside_usable_range():
    assert cell_spread([band(t_curve, 1.5, 30 * PS), band(t2_curve, 0.8, 2 * PS)]) == pytest.approx(2 * PS)


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_gain_ratio_is_worst_code(order):
    # one steep code among three mild ones, in either place
    codes = check_codes()
    mild = {code: codes[code]["t"] for code in range(4)}
    for code in range(4):
        codes[code]["t"] = Band(GRID, VDD, np.tile(((600 - 100 * GRID - 10 * GRID**2) * PS)[:, None], (1, 5)))
    codes[order[0]]["t"] = Band(GRID, VDD, np.tile(((600 - 100 * GRID - 100 * GRID**2) * PS)[:, None], (1, 5)))
    result, _ = figures(codes)
    steep = (100 + 100 * (1.4 + 1.5)) / (100 + 100 * (0.3 + 0.8))
    assert result[f"t_gain_ratio_code{order[0]}"] == pytest.approx(steep, rel=1e-9)
    assert result["t_gain_ratio"] == pytest.approx(steep, rel=1e-9)
    assert result[f"t_gain_ratio_code{order[1]}"] < steep
    assert mild


def test_delay_range_sees_interior_extremes():
    cells = np.full((GRID.size, 5), 500 * PS)
    cells[1] = 620 * PS
    cells[2] = 410 * PS
    dmin, dmax = delay_range(Band(GRID, 1.8, cells))
    assert dmin == pytest.approx(410 * PS)
    assert dmax == pytest.approx(620 * PS)


def stage_rows(mismatches, vcs=(0.3, 0.8, 1.4)):
    # one stage with rise and fall set apart by the given percent at each VC point, the rest equal
    stages = {}
    for code, values in mismatches.items():
        for vc, value in zip(vcs, values):
            delays = np.full((4, 2), 200 * PS)
            delays[2] = [(200 + value) * PS, (200 - value) * PS]
            stages["t2", code, vc] = delays
    return stages


@pytest.mark.parametrize("order", [(4, 12), (12, 4)])
def test_rise_fall_worst_point(order):
    stages = stage_rows({0: (order[0], 2, order[1])})
    assert line.rise_fall(stages, VDD, 0) == pytest.approx(max(order), rel=1e-9)


def test_rise_fall_leaves_out_points_above_the_usable_range():
    stages = stage_rows({0: (3, 2, 1)})
    stages["t2", 0, 1.5] = np.array([[300 * PS, 100 * PS]] * 4)
    assert line.rise_fall(stages, VDD, 0) == pytest.approx(3, rel=1e-9)


def test_rise_fall_needs_every_usable_point():
    stages = stage_rows({0: (3, 2)}, vcs=(0.3, 0.8))
    with pytest.raises(MeasurementError, match="1.40"):
        line.rise_fall(stages, VDD, 0)


def test_rise_fall_with_a_code_missing_is_not_printed():
    stages = stage_rows({0: (3, 2, 1), 1: (3, 2, 1), 2: (3, 2, 1)})
    result, problems = figures(check_codes(), stages=stages)
    assert "rise_fall_pct" not in result
    assert result["rise_fall_pct_code2"] == pytest.approx(3, rel=1e-9)
    assert any("rise_fall_pct_code3" in problem for problem in problems)


def test_gain_ratio_needs_the_whole_grid():
    # with 0.8 V gone the two ends alone would give a ratio of 1
    codes = check_codes()
    whole = codes[0]["t"]
    codes[0]["t"] = Band(whole.vc[[0, 2, 3]], VDD, whole.cells[[0, 2, 3]])
    result, problems = figures(codes)
    assert "t_gain_ratio_code0" not in result
    assert "gain_ratio" not in result
    assert any("0.80" in problem for problem in problems)
