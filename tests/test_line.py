import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import edge_wave, write_wrdata
from quorum_taps import line
from quorum_taps.line import Band, cell_spread, figures

PS = 1e-12
PERIOD = 2.5e-9
VDD = 1.75
GRID = np.round(np.arange(0.2, 1.61, 0.1), 3)


def t_delay(vc):
    return (560 - 100 * vc - 50 * vc**2) * PS


def t2_delay(vc):
    return (820 - 120 * vc - 20 * vc**2) * PS


def t_offsets(vc):
    return np.array([-10, 0, 0, 0, 10] if vc > 1.55 else [-3, -1, 0, 1, 3]) * PS


def t2_offsets(vc):
    return np.array([-5, 0, 0, 0, 5] if abs(vc - 0.8) < 1e-6 else [-1, 0, 0, 0, 1]) * PS


def write_point(path, vc, cells, wrapped):
    t = np.arange(0, 16e-9, 10 * PS)
    columns = {"time": t, "v(vc)" if wrapped else "vc": np.full_like(t, vc)}
    columns["v(vdd)" if wrapped else "vdd"] = np.full_like(t, VDD)

    # rising edges 2 ps slower than the cell delay, falling 2 ps faster
    rise_offset = np.concatenate([[0], np.cumsum(cells + 2 * PS)])
    fall_offset = np.concatenate([[0], np.cumsum(cells - 2 * PS)])
    cycles = np.arange(1, 6) * PERIOD
    for k in range(6):
        vp = edge_wave(t, cycles + rise_offset[k], cycles + PERIOD / 2 + fall_offset[k], 0.5, 1.3)
        name = f"c{k}p", f"c{k}n"
        if wrapped:
            name = f"v({name[0]})", f"v({name[1]})"
        columns[name[0]] = vp
        columns[name[1]] = 1.8 - vp
    write_wrdata(path, columns)


@pytest.fixture(scope="module")
def line_source(tmp_path_factory):
    folder = tmp_path_factory.mktemp("line")
    # file numbers run against VC so that sorting by number would be wrong
    for index, vc in enumerate(GRID):
        number = len(GRID) - index
        write_point(folder / f"line_t_{number:02d}.txt", vc, t_delay(vc) + t_offsets(vc), True)
        write_point(folder / f"line_t2_{number}.txt", vc, t2_delay(vc) + t2_offsets(vc), False)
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


def expected_figures():
    low, high = 0.3, VDD - 0.4
    figures = {}
    for key, delay, cycles in (("t", t_delay, 1), ("t2", t2_delay, 2)):
        # 1.35 V falls midway between grid points, where the line is interpolated
        d_high = (delay(1.3) + delay(1.4)) / 2
        figures[f"{key}_fmax_mhz"] = cycles / (5 * d_high) / 1e6
        figures[f"{key}_fmin_mhz"] = cycles / (5 * delay(low)) / 1e6
        figures[f"{key}_dmin_ps"] = d_high / PS
        figures[f"{key}_dmax_ps"] = delay(low) / PS
    figures["t_gain_ratio"] = (100 + 100 * 1.5) / (100 + 100 * 0.3)
    figures["t2_gain_ratio"] = (120 + 40 * 1.5) / (120 + 40 * 0.3)
    figures["gain_ratio"] = figures["t_gain_ratio"]
    figures["cell_spread_ps"] = 10.0
    figures["t_cell_ps_vc0p30"] = t_delay(0.3) / PS
    figures["t_cell_ps_vc1p60"] = t_delay(1.6) / PS
    figures["t2_cell_ps_vc0p20"] = t2_delay(0.2) / PS
    figures["t2_cell_ps_vc0p80"] = t2_delay(0.8) / PS
    return figures


def test_line_cli_end_to_end(line_folder, root):
    environment = dict(os.environ, SIGNOFF_DIR=str(line_folder))
    run = subprocess.run(
        [sys.executable, "-m", "quorum_taps.line"],
        cwd=root, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 0, run.stderr
    printed = parse(run.stdout)
    for name, value in expected_figures().items():
        assert printed[name] == pytest.approx(value, rel=1e-5), name
    assert sum(name.startswith("t_cell_ps_vc") for name in printed) == len(GRID)
    assert sum(name.startswith("t2_cell_ps_vc") for name in printed) == len(GRID)

    table = (line_folder / "line_table.csv").read_text().splitlines()
    assert table[0].startswith("band,vc,cell_delay_ps,cell1_ps")
    assert len(table) == 1 + 2 * len(GRID)
    row = dict(zip(table[0].split(","), table[1].split(",")))
    assert row["band"] == "t"
    assert float(row["vc"]) == pytest.approx(0.2)
    assert float(row["cell_delay_ps"]) == pytest.approx(t_delay(0.2) / PS, abs=1e-3)
    assert float(row["cell5_ps"]) == pytest.approx(t_delay(0.2) / PS + 3, abs=1e-3)


def test_line_cli_missing_band_fails(line_folder, capsys):
    for path in line_folder.glob("line_t2_*.txt"):
        path.unlink()
    assert line.main([str(line_folder)]) != 0
    assert "2T band" in capsys.readouterr().err


def test_line_cli_garbled_file_fails(line_folder, capsys):
    path = line_folder / "line_t_05.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert line.main([str(line_folder)]) != 0
    assert "line_t_05.txt" in capsys.readouterr().err


def test_line_cli_missing_vector_fails(line_folder, capsys):
    path = line_folder / "line_t2_3.txt"
    path.write_text(path.read_text().replace("c3n", "c3x", 1))
    assert line.main([str(line_folder)]) != 0
    assert "c3n" in capsys.readouterr().err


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


@pytest.mark.parametrize("swap", [False, True])
def test_gain_ratio_is_worst_band(swap):
    delays = (t_delay, t2_delay)[::-1] if swap else (t_delay, t2_delay)
    result = figures({"t": band(delays[0]), "t2": band(delays[1])})
    assert result["gain_ratio"] == pytest.approx(250 / 130, rel=1e-9)
    assert result["gain_ratio"] == max(result["t_gain_ratio"], result["t2_gain_ratio"])
