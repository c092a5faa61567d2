import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import edge_wave, write_wrdata
from quorum_taps import line
from quorum_taps.line import Band, bench_grid, cell_spread, delay_range, figures

PS = 1e-12
PERIOD = 2.5e-9
VDD = 1.71
GRID = np.array([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.71])
COARSE = np.array([0.3, 0.6, 0.9, 1.2, 1.5, 1.71])
GRIDS = {0: COARSE, 1: COARSE, 2: GRID, 3: COARSE}

# Each code scales the delay and bends it by its own amount, so every code has its own gain ratio.
SCALE = {0: 1.5, 1: 1.25, 2: 1.0, 3: 0.8}
T_BEND = {0: 20, 1: 35, 2: 50, 3: 80}
T2_BEND = {0: 10, 1: 15, 2: 20, 3: 30}


def t_delay(vc, code=2):
    return SCALE[code] * (560 - 100 * vc - T_BEND[code] * vc**2) * PS


def t2_delay(vc, code=2):
    return SCALE[code] * (820 - 120 * vc - T2_BEND[code] * vc**2) * PS


def t_offsets(vc, code=2):
    if code != 2:
        return np.array([-15, 0, 0, 0, 15]) * PS
    return np.array([-10, 0, 0, 0, 10] if vc > 1.55 else [-3, -1, 0, 1, 3]) * PS


def t2_offsets(vc, code=2):
    if code != 2:
        return np.array([-1, 0, 0, 0, 1]) * PS
    return np.array([-5, 0, 0, 0, 5] if abs(vc - 0.8) < 1e-6 else [-1, 0, 0, 0, 1]) * PS


def write_point(path, vc, cells, wrapped, period=PERIOD):
    t = np.arange(0, 16e-9, 10 * PS)
    columns = {"time": t, "v(vc)" if wrapped else "vc": np.full_like(t, vc)}
    columns["v(vdd)" if wrapped else "vdd"] = np.full_like(t, VDD)

    # rising edges 2 ps slower than the cell delay, falling 2 ps faster
    rise_offset = np.concatenate([[0], np.cumsum(cells + 2 * PS)])
    fall_offset = np.concatenate([[0], np.cumsum(cells - 2 * PS)])
    cycles = np.arange(1, int(14e-9 / period)) * period
    for k in range(6):
        vp = edge_wave(t, cycles + rise_offset[k], cycles + period / 2 + fall_offset[k], 0.5, 1.3)
        name = f"c{k}p", f"c{k}n"
        if wrapped:
            name = f"v({name[0]})", f"v({name[1]})"
        columns[name[0]] = vp
        columns[name[1]] = 1.8 - vp
    write_wrdata(path, columns)


def write_line(folder, t_curve=t_delay, t2_curve=t2_delay, grids=GRIDS):
    # file numbers run against VC so that sorting by number would be wrong
    rows = ["band code point vc fin"]
    for code, grid in grids.items():
        for index, vc in enumerate(grid):
            number = len(grid) - index
            t_cells = t_curve(vc, code) + t_offsets(vc, code)
            t2_cells = t2_curve(vc, code) + t2_offsets(vc, code)
            write_point(folder / f"line_t_{code}_{number:02d}.txt", vc, t_cells, True)
            write_point(folder / f"line_t2_{code}_{number}.txt", vc, t2_cells, False)
            rows.append(f"t {code} {number:02d} {vc:.4f} {1 / PERIOD:.6e}")
            rows.append(f"t2 {code} {number} {vc:.4f} {1 / PERIOD:.6e}")
    (folder / "line_grid.txt").write_text("\n".join(rows) + "\n")


@pytest.fixture(scope="module")
def line_source(tmp_path_factory):
    folder = tmp_path_factory.mktemp("line")
    write_line(folder)
    return folder


@pytest.fixture
def line_folder(line_source, tmp_path):
    return shutil.copytree(line_source, tmp_path / "run")


def parse(output):
    result = {}
    for text in output.splitlines():
        name, value = text.split(" = ")
        result[name] = float(value)
    return result


def run_cli(folder, root, vdd=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    run = subprocess.run(
        [sys.executable, "-B", "-m", "quorum_taps.line"],
        cwd=root, env=environment, capture_output=True, text=True, timeout=60,
    )
    return run, parse(run.stdout)


def coarse_ratio(slope, bend):
    # secants of the quadratic on the coarse grid: 0.3 to 0.6 V at the first point, 1.2 to 1.71 V at 1.5 V
    return (slope + bend * (1.2 + 1.71)) / (slope + bend * (0.3 + 0.6))


def expected_figures():
    low, high = 0.3, VDD - 0.4
    figures = {}
    for key, delay, cycles in (("t", t_delay, 1), ("t2", t2_delay, 2)):
        # 1.31 V lies a tenth of the way from 1.3 to 1.4 V on the fine grid
        d_high = 0.9 * delay(1.3) + 0.1 * delay(1.4)
        figures[f"{key}_fmax_mhz_code2"] = cycles / (5 * d_high) / 1e6
        figures[f"{key}_fmin_mhz_code2"] = cycles / (5 * delay(low)) / 1e6
        figures[f"{key}_dmin_ps"] = d_high / PS
        figures[f"{key}_dmax_ps"] = delay(low) / PS

        # and 0.11/0.3 of the way from 1.2 to 1.5 V on the coarse one
        for code in (0, 1, 3):
            d_high = delay(1.2, code) + 0.11 / 0.3 * (delay(1.5, code) - delay(1.2, code))
            figures[f"{key}_fmax_mhz_code{code}"] = cycles / (5 * d_high) / 1e6
            figures[f"{key}_fmin_mhz_code{code}"] = cycles / (5 * delay(low, code)) / 1e6
        figures[f"{key}_fmax_mhz"] = figures[f"{key}_fmax_mhz_code3"]
        figures[f"{key}_fmin_mhz"] = figures[f"{key}_fmin_mhz_code0"]

    # central slopes inside the fine grid, the secant at its first point
    figures["t_gain_ratio_code2"] = (100 + 100 * 1.5) / (100 + 50 * 0.7)
    figures["t2_gain_ratio_code2"] = (120 + 40 * 1.5) / (120 + 20 * 0.7)
    for code in (0, 1, 3):
        figures[f"t_gain_ratio_code{code}"] = coarse_ratio(100, T_BEND[code])
        figures[f"t2_gain_ratio_code{code}"] = coarse_ratio(120, T2_BEND[code])
    figures["t_gain_ratio"] = figures["t_gain_ratio_code3"]
    figures["t2_gain_ratio"] = figures["t2_gain_ratio_code3"]
    figures["gain_ratio"] = figures["t_gain_ratio_code3"]

    # code 2 only, though the other codes spread by 30 ps
    figures["cell_spread_ps"] = 10.0
    figures["t_cell_ps_vc0p30"] = t_delay(0.3) / PS
    figures["t_cell_ps_vc1p71"] = t_delay(1.71) / PS
    figures["t2_cell_ps_vc0p30"] = t2_delay(0.3) / PS
    figures["t2_cell_ps_vc0p80"] = t2_delay(0.8) / PS
    figures["t_cell_ps_code3_vc0p60"] = t_delay(0.6, 3) / PS
    figures["t2_cell_ps_code0_vc1p71"] = t2_delay(1.71, 0) / PS
    return figures


def test_expected_figures_by_hand():
    figures = expected_figures()
    assert figures["t_gain_ratio_code3"] == pytest.approx(332.8 / 172)
    assert figures["t_fmin_mhz"] == pytest.approx(1e6 / (5 * 1.5 * 528.2))
    assert figures["gain_ratio"] > figures["t_gain_ratio_code2"] > figures["t_gain_ratio_code0"]


def test_line_cli_end_to_end(line_folder, root):
    run, printed = run_cli(line_folder, root, vdd="1.71")
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    for name, value in expected_figures().items():
        assert printed[name] == pytest.approx(value, rel=1e-5), name
    assert sum(name.startswith("t_cell_ps_vc") for name in printed) == len(GRID)
    assert sum(name.startswith("t2_cell_ps_vc") for name in printed) == len(GRID)
    assert sum(name.startswith("t2_cell_ps_code1_vc") for name in printed) == len(COARSE)

    table = (line_folder / "line_table.csv").read_text().splitlines()
    assert table[0].startswith("band,code,vc,cell_delay_ps,cell1_ps")
    assert len(table) == 1 + 2 * (len(GRID) + 3 * len(COARSE))
    rows = [dict(zip(table[0].split(","), text.split(","))) for text in table[1:]]
    row = next(row for row in rows if row["band"] == "t" and row["code"] == "2")
    assert float(row["vc"]) == pytest.approx(0.3)
    assert float(row["cell_delay_ps"]) == pytest.approx(t_delay(0.3) / PS, abs=1e-3)
    assert float(row["cell5_ps"]) == pytest.approx(t_delay(0.3) / PS + 3, abs=1e-3)
    row = next(row for row in rows if row["band"] == "t2" and row["code"] == "0")
    assert float(row["cell_delay_ps"]) == pytest.approx(t2_delay(0.3, 0) / PS, abs=1e-3)


def test_line_cli_wrong_corner_supply_fails(line_folder, root):
    run, printed = run_cli(line_folder, root, vdd="1.8")
    assert run.returncode != 0
    assert printed == {}
    assert "VDD" in run.stderr


@pytest.mark.parametrize("vdd, top", [(1.71, [1.5, 1.6, 1.71]), (1.8, [1.6, 1.7, 1.8]), (1.89, [1.7, 1.8, 1.89])])
def test_bench_grid_at_corners(vdd, top):
    grid = bench_grid(vdd)
    assert grid[0] == pytest.approx(0.3)
    np.testing.assert_allclose(grid[-3:], top)
    np.testing.assert_allclose(np.diff(grid[:-1]), 0.1)


@pytest.mark.parametrize("vdd, top", [(1.71, [1.2, 1.5, 1.71]), (1.8, [1.2, 1.5, 1.8]), (1.89, [1.5, 1.8, 1.89])])
def test_coarse_bench_grid_at_corners(vdd, top):
    grid = bench_grid(vdd, 0.3)
    assert grid[0] == pytest.approx(0.3)
    np.testing.assert_allclose(grid[-3:], top)


def test_line_cli_missing_band_fails(line_folder, capsys):
    for path in line_folder.glob("line_t2_*.txt"):
        path.unlink()
    grid = line_folder / "line_grid.txt"
    grid.write_text("".join(text for text in grid.read_text().splitlines(True) if not text.startswith("t2 ")))
    assert line.main([str(line_folder)]) != 0
    assert "2T band" in capsys.readouterr().err


def drop_points(folder, band, numbers, from_grid, code=2):
    for number in numbers:
        name = f"{number:02d}" if band == "t" else str(number)
        (folder / f"line_{band}_{code}_{name}.txt").unlink()
        if from_grid:
            grid = folder / "line_grid.txt"
            rows = grid.read_text().splitlines(True)
            grid.write_text("".join(row for row in rows if row.split()[:3] != [band, str(code), name]))


@pytest.mark.parametrize("band", ["t", "t2"])
def test_line_cli_gap_in_grid_fails(line_folder, capsys, band):
    # VC 0.5 to 1.1 V, files and grid rows both gone
    drop_points(line_folder, band, range(5, 12), from_grid=True)
    assert line.main([str(line_folder)]) != 0
    assert "bench grid" in capsys.readouterr().err


@pytest.mark.parametrize("code", [0, 3])
def test_line_cli_gap_in_coarse_grid_fails(line_folder, capsys, code):
    # VC 0.9 V at one code alone
    drop_points(line_folder, "t2", [4], from_grid=True, code=code)
    assert line.main([str(line_folder)]) != 0
    assert f"code {code}" in capsys.readouterr().err


def test_line_cli_missing_top_point_fails(line_folder, capsys):
    drop_points(line_folder, "t2", [1], from_grid=True)
    assert line.main([str(line_folder)]) != 0
    assert "bench grid" in capsys.readouterr().err


@pytest.mark.parametrize("band, code", [("t", 1), ("t2", 3)])
def test_line_cli_missing_code_fails(line_folder, capsys, band, code):
    drop_points(line_folder, band, range(1, len(COARSE) + 1), from_grid=True, code=code)
    assert line.main([str(line_folder)]) != 0
    assert f"no points for code {code}" in capsys.readouterr().err


def test_line_cli_listed_file_missing_fails(line_folder, capsys):
    drop_points(line_folder, "t", [7], from_grid=False)
    assert line.main([str(line_folder)]) != 0
    assert "line_t_2_07.txt" in capsys.readouterr().err


def test_line_cli_unlisted_file_fails(line_folder, capsys):
    shutil.copy(line_folder / "line_t_2_07.txt", line_folder / "line_t_2_40.txt")
    assert line.main([str(line_folder)]) != 0
    assert "line_t_2_40.txt" in capsys.readouterr().err


def test_line_cli_file_of_wrong_code_fails(line_folder, capsys):
    # a code 2 file under a code 3 name: its VC is not the grid's
    shutil.copy(line_folder / "line_t_2_07.txt", line_folder / "line_t_3_04.txt")
    assert line.main([str(line_folder)]) != 0
    assert "line_t_3_04.txt" in capsys.readouterr().err


def test_line_cli_grid_without_codes_fails(line_folder, capsys, cases):
    shutil.copy(cases / "line_grid_no_code.txt", line_folder / "line_grid.txt")
    assert line.main([str(line_folder)]) != 0
    assert "line_grid.txt" in capsys.readouterr().err


def test_line_cli_missing_grid_fails(line_folder, capsys):
    (line_folder / "line_grid.txt").unlink()
    assert line.main([str(line_folder)]) != 0
    assert "line_grid.txt" in capsys.readouterr().err


@pytest.mark.parametrize(
    "row",
    [
        "t 2 03 0.5", "t3 2 03 0.5 4e8", "t 2 x3 0.5 4e8", "t 2 03 half 4e8", "t 2 03 0.5 -4e8",
        "t 2 03 0.5 4e8 1", "t 4 03 0.5 4e8", "t x 03 0.5 4e8", "band code point vc fin",
    ],
)
def test_line_cli_garbled_grid_fails(line_folder, capsys, row):
    grid = line_folder / "line_grid.txt"
    grid.write_text(grid.read_text() + row + "\n")
    assert line.main([str(line_folder)]) != 0
    assert "line_grid.txt" in capsys.readouterr().err


def test_line_cli_grid_disagrees_with_file_fails(line_folder, capsys):
    grid = line_folder / "line_grid.txt"
    rows = grid.read_text().splitlines()
    # swap the VC of two points
    first = rows.index(f"t 2 05 {GRID[-5]:.4f} {1 / PERIOD:.6e}")
    second = rows.index(f"t 2 06 {GRID[-6]:.4f} {1 / PERIOD:.6e}")
    rows[first], rows[second] = rows[first].replace(" 05 ", " 06 "), rows[second].replace(" 06 ", " 05 ")
    grid.write_text("\n".join(rows) + "\n")
    assert line.main([str(line_folder)]) != 0
    assert "the grid says" in capsys.readouterr().err


def test_line_cli_wrong_input_frequency_fails(line_folder, capsys):
    vc = GRID[-4]
    write_point(line_folder / "line_t2_2_4.txt", vc, t2_delay(vc) + t2_offsets(vc), False, period=2.4e-9)
    assert line.main([str(line_folder)]) != 0
    assert "MHz" in capsys.readouterr().err


def test_line_cli_garbled_file_fails(line_folder, capsys):
    path = line_folder / "line_t_0_05.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert line.main([str(line_folder)]) != 0
    assert "line_t_0_05.txt" in capsys.readouterr().err


def test_line_cli_missing_vector_fails(line_folder, capsys):
    path = line_folder / "line_t2_3_3.txt"
    path.write_text(path.read_text().replace("c3n", "c3x", 1))
    assert line.main([str(line_folder)]) != 0
    assert "c3n" in capsys.readouterr().err


@pytest.mark.parametrize("turning_code", [2, 0])
def test_line_cli_turning_gain_keeps_band_figures(tmp_path, root, turning_code):
    # At one code the T-band delay turns up again above 1.2 V, as at the slow corner.
    def turning(vc, code=2):
        bend = 2000 * (vc - 1.2) ** 2 if vc > 1.2 and code == turning_code else 0
        return t_delay(vc, code) + bend * PS

    write_line(tmp_path, t_curve=turning)
    run, printed = run_cli(tmp_path, root)
    assert run.returncode == 0, run.stderr
    assert "changes sign" in run.stderr
    assert f"t_gain_ratio_code{turning_code}" in run.stderr
    for name in ("gain_ratio", "t_gain_ratio", f"t_gain_ratio_code{turning_code}"):
        assert name not in printed, name
    expected = expected_figures()
    other = 3 - turning_code
    for name in ("t2_gain_ratio", f"t_gain_ratio_code{other}", "t2_fmax_mhz", "t2_fmin_mhz", "t_fmax_mhz",
                 "t_fmin_mhz", "cell_spread_ps"):
        assert printed[name] == pytest.approx(expected[name], rel=1e-5), name

    # the turning code's shortest delay is the grid point at 1.2 or 1.3 V, inside the usable range
    top = 1.3 if turning_code == 2 else 1.2
    assert printed[f"t_fmax_mhz_code{turning_code}"] == pytest.approx(
        1 / (5 * turning(top, turning_code)) / 1e6, rel=1e-5
    )


def test_line_cli_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        line.main([])
    assert exit_info.value.code != 0


def band(delay, spread_at=None, spread=0.0):
    vc = GRID
    cells = np.tile(delay(vc)[:, None], (1, 5))
    if spread_at is not None:
        index = int(np.argmin(np.abs(vc - spread_at)))
        cells[index] += np.array([-0.5, 0, 0, 0, 0.5]) * spread
    return Band(vc, 1.8, cells)


@pytest.mark.parametrize("first, second", [(4 * PS, 9 * PS), (9 * PS, 4 * PS)])
def test_cell_spread_worst_of_bands(first, second):
    bands = [band(t_delay, 0.5, first), band(t2_delay, 1.2, second)]
    assert cell_spread(bands) == pytest.approx(9 * PS)


def test_cell_spread_ignores_points_outside_usable_range():
    assert cell_spread([band(t_delay, 1.5, 30 * PS), band(t2_delay, 0.9, 2 * PS)]) == pytest.approx(2 * PS)


def code_set(t_curves, t2_curves):
    return {code: {"t": band(t_curves[code]), "t2": band(t2_curves[code])} for code in range(4)}


def bent(offset, bend):
    return lambda vc: (offset - 100 * vc - bend * vc**2) * PS


@pytest.mark.parametrize("swap", [False, True])
def test_gain_ratio_is_worst_band(swap):
    delays = (t_delay, t2_delay)[::-1] if swap else (t_delay, t2_delay)
    result, problems = figures(code_set([delays[0]] * 4, [delays[1]] * 4))
    assert problems == []
    assert result["gain_ratio"] == pytest.approx(250 / 135, rel=1e-9)
    assert result["gain_ratio"] == max(result["t_gain_ratio"], result["t2_gain_ratio"])


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_gain_ratio_is_worst_code(order):
    # one steep code among three mild ones, in either place
    curves = [bent(600, 10)] * 4
    curves[order[0]] = bent(600, 100)
    result, problems = figures(code_set(curves, [bent(900, 10)] * 4))
    assert problems == []
    steep = (100 + 200 * 1.5) / (100 + 100 * 0.7)
    mild = (100 + 20 * 1.5) / (100 + 10 * 0.7)
    assert result["gain_ratio"] == pytest.approx(steep, rel=1e-9)
    assert result[f"t_gain_ratio_code{order[0]}"] == pytest.approx(steep, rel=1e-9)
    assert result[f"t_gain_ratio_code{order[1]}"] == pytest.approx(mild, rel=1e-9)
    assert result["t2_gain_ratio"] == pytest.approx(mild, rel=1e-9)


@pytest.mark.parametrize("fast, slow", [(3, 0), (0, 3), (1, 2)])
def test_reach_takes_fastest_and_slowest_code(fast, slow):
    curves = [bent(600, 10)] * 4
    curves[fast] = bent(400, 10)
    curves[slow] = bent(800, 10)
    result, problems = figures(code_set(curves, curves))
    assert problems == []

    # usable range 0.3 to 1.4 V at VDD 1.8 V, a grid point
    assert result["t_fmax_mhz"] == pytest.approx(1e6 / (5 * (400 - 140 - 19.6)), rel=1e-9)
    assert result["t_fmin_mhz"] == pytest.approx(1e6 / (5 * (800 - 30 - 0.9)), rel=1e-9)
    assert result["t2_fmax_mhz"] == pytest.approx(2 * result["t_fmax_mhz"], rel=1e-9)
    assert result[f"t_fmax_mhz_code{fast}"] == result["t_fmax_mhz"]
    assert result[f"t_fmin_mhz_code{slow}"] == result["t_fmin_mhz"]
    other = ({0, 1, 2, 3} - {fast, slow}).pop()
    assert result[f"t_fmax_mhz_code{other}"] == pytest.approx(1e6 / (5 * (600 - 140 - 19.6)), rel=1e-9)


def test_cell_match_is_code_2_alone():
    codes = code_set([t_delay] * 4, [t2_delay] * 4)
    codes[3]["t"] = band(t_delay, 0.5, 40 * PS)
    codes[2]["t2"] = band(t2_delay, 0.9, 3 * PS)
    result, problems = figures(codes)
    assert problems == []
    assert result["cell_spread_ps"] == pytest.approx(3.0)


def test_delay_range_sees_interior_extremes():
    cells = np.full((GRID.size, 5), 500 * PS)
    cells[4] = 620 * PS
    cells[9] = 410 * PS
    dmin, dmax = delay_range(Band(GRID, 1.8, cells))
    assert dmin == pytest.approx(410 * PS)
    assert dmax == pytest.approx(620 * PS)
