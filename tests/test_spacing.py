import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import edge_wave, write_wrdata
from quorum_taps import spacing
from quorum_taps.measure import MeasurementError

PS = 1e-12
VDD = 1.8
CELL = 500 * PS


def line_record(
    path,
    period=1.25e-9,
    cycles=14,
    band=2,
    rise=None,
    fall=None,
    high_shift=0.0,
    odd_share=1.0,
    vc=1.0,
):
    """A record of the bench's vectors, built edge by edge.

    rise and fall hold the five cell delays, each a number or one value a cycle. The first
    tap follows the clock, so the odd phases move with its falling edge by odd_share.
    """
    step = 5 * PS
    t = np.arange(0, cycles * period, step)
    base = 0.3e-9 + period * np.arange(cycles + 4)
    cell = band * period / 5
    rise = [cell] * 5 if rise is None else rise
    fall = [cell] * 5 if fall is None else fall

    columns = {"time": t, "v(vc)": np.full_like(t, vc), "v(vdd)": np.full_like(t, VDD)}
    columns["v(clk_in)"] = edge_wave(t, base, base + period / 2 + high_shift, 0, VDD)

    # taps c0 to c5
    rises = [base + 300 * PS]
    falls = [base + period / 2 + 300 * PS + odd_share * high_shift]
    for k in range(5):
        rises.append(rises[-1] + np.broadcast_to(rise[k], base.shape))
        falls.append(falls[-1] + np.broadcast_to(fall[k], base.shape))
    for k in range(6):
        vp = edge_wave(t, rises[k], falls[k], 0.5, 1.3)
        columns[f"v(c{k}p)"] = vp
        columns[f"v(c{k}n)"] = VDD - vp

    # phases from cells 0 to 4, through a fixed buffer delay
    phases = {}
    for k in range(5):
        even = (band * 2 * k) % 10
        phases[even] = rises[k] + 60 * PS
        phases[(even + 5) % 10] = falls[k] + 60 * PS
    for k in range(10):
        edges = phases[k]
        columns[f"v(ph{k})"] = edge_wave(t, edges, edges + period / 2, 0, VDD)
    write_wrdata(path, columns)


def nominal_folder(folder, **main):
    line_record(folder / "spacing_t2.txt", **main)
    line_record(folder / "spacing_t.txt", period=1 / 480e6, band=1)
    line_record(folder / "spacing_duty_hi.txt", high_shift=10 * PS)
    line_record(folder / "spacing_duty_lo.txt", high_shift=-10 * PS)
    return folder


def test_even_line_has_no_error(tmp_path):
    line_record(tmp_path / "spacing_t2.txt")
    result = spacing.figures(tmp_path, nominal=False)
    assert result["error_ps"] == pytest.approx(0, abs=0.05)
    assert result["line_delay_ps"] == pytest.approx(2500, abs=0.05)
    assert result["clk_in_duty_ps"] == pytest.approx(0, abs=0.05)
    assert result["spacing_drift_ps"] == pytest.approx(0, abs=0.05)
    assert "t_drift_cell1_ps" not in result


def test_late_phase_gives_its_pairs(tmp_path):
    # c1 rises 5 ps late and c2 catches up, so ph4 alone is 5 ps late
    rise = [505 * PS, 495 * PS, CELL, CELL, CELL]
    line_record(tmp_path / "spacing_t2.txt", rise=rise)
    result = spacing.figures(tmp_path, nominal=False)
    assert result["error_ps"] == pytest.approx(5, abs=0.05)
    assert result["error_pair"] in (3, 4)
    assert result["pair3_ps"] == pytest.approx(5, abs=0.05)
    assert result["pair4_ps"] == pytest.approx(-5, abs=0.05)
    assert result["drift_cell1_ps"] == pytest.approx(5, abs=0.05)
    assert result["drift_cell2_ps"] == pytest.approx(-5, abs=0.05)


@pytest.mark.parametrize("shift", [7, -7])
def test_input_duty_moves_odd_phases(tmp_path, shift):
    line_record(tmp_path / "spacing_t2.txt", high_shift=shift * PS)
    result = spacing.figures(tmp_path, nominal=False)
    assert result["clk_in_duty_ps"] == pytest.approx(shift, abs=0.05)
    assert result["pair0_ps"] == pytest.approx(shift, abs=0.05)
    assert result["pair1_ps"] == pytest.approx(-shift, abs=0.05)
    assert result["error_ps"] == pytest.approx(abs(shift), abs=0.05)


@pytest.mark.parametrize("drifts", [(-3, 1), (1, -3)])
def test_worst_drift_in_either_order(tmp_path, drifts):
    fall = [CELL] * 5
    fall[1] = CELL - drifts[0] * PS
    fall[3] = CELL - drifts[1] * PS
    line_record(tmp_path / "spacing_t2.txt", fall=fall)
    result = spacing.figures(tmp_path, nominal=False)
    assert result["drift_cell2_ps"] == pytest.approx(drifts[0], abs=0.05)
    assert result["drift_cell4_ps"] == pytest.approx(drifts[1], abs=0.05)
    assert result["spacing_drift_ps"] == pytest.approx(3, abs=0.05)


def test_nominal_run_adds_t_band_and_duty(tmp_path):
    nominal_folder(tmp_path)
    result = spacing.figures(tmp_path, nominal=True)
    assert result["odd_duty_sensitivity"] == pytest.approx(1, abs=0.01)
    assert result["t_drift_cell5_ps"] == pytest.approx(0, abs=0.05)


def test_t_band_drift_counts_in_the_worst(tmp_path):
    nominal_folder(tmp_path)
    period = 1 / 480e6
    fall = [period / 5] * 5
    fall[4] = period / 5 + 2 * PS
    line_record(tmp_path / "spacing_t.txt", period=period, band=1, fall=fall)
    result = spacing.figures(tmp_path, nominal=True)
    assert result["t_drift_cell5_ps"] == pytest.approx(-2, abs=0.05)
    assert result["spacing_drift_ps"] == pytest.approx(2, abs=0.05)


def test_half_sensitivity(tmp_path):
    nominal_folder(tmp_path)
    line_record(tmp_path / "spacing_duty_hi.txt", high_shift=10 * PS, odd_share=0.5)
    line_record(tmp_path / "spacing_duty_lo.txt", high_shift=-10 * PS, odd_share=0.5)
    result = spacing.figures(tmp_path, nominal=True)
    assert result["odd_duty_sensitivity"] == pytest.approx(0.5, abs=0.01)


def test_swapped_duty_runs_fail(tmp_path):
    nominal_folder(tmp_path)
    line_record(tmp_path / "spacing_duty_hi.txt", high_shift=-10 * PS)
    line_record(tmp_path / "spacing_duty_lo.txt", high_shift=10 * PS)
    with pytest.raises(MeasurementError, match="longer high"):
        spacing.figures(tmp_path, nominal=True)


def test_line_off_target_fails(tmp_path):
    rise = [CELL, CELL, CELL, CELL, CELL + 3 * PS]
    line_record(tmp_path / "spacing_t2.txt", rise=rise)
    with pytest.raises(MeasurementError, match="VC was not found"):
        spacing.figures(tmp_path, nominal=False)


def test_unsettled_line_fails(tmp_path):
    # the last cell lengthens by 0.3 ps a cycle, centred on 2T within the window
    creep = (np.arange(18) - 9.5) * 0.3 * PS
    rise = [CELL, CELL, CELL, CELL, CELL + creep]
    fall = [CELL, CELL, CELL, CELL, CELL + creep]
    line_record(tmp_path / "spacing_t2.txt", rise=rise, fall=fall)
    with pytest.raises(MeasurementError, match="moves by"):
        spacing.figures(tmp_path, nominal=False)


def test_moving_vc_fails(tmp_path):
    path = tmp_path / "spacing_t2.txt"
    line_record(path)
    lines = path.read_text().splitlines()
    header, rows = lines[0], lines[1:]
    vc = header.split().index("v(vc)")
    last = rows[-1].split()
    last[vc] = "1.1"
    path.write_text("\n".join([header, *rows[:-1], " ".join(last)]) + "\n")
    with pytest.raises(MeasurementError, match="VC moves"):
        spacing.figures(tmp_path, nominal=False)


def test_nominal_run_without_t_band_fails(tmp_path):
    nominal_folder(tmp_path)
    (tmp_path / "spacing_t.txt").unlink()
    with pytest.raises(FileNotFoundError):
        spacing.figures(tmp_path, nominal=True)


def run_post(folder, *options, seed=""):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_SEED=seed)
    return subprocess.run(
        [sys.executable, "-B", "-m", "quorum_taps.spacing", *options],
        cwd=spacing.Path(spacing.__file__).parents[1],
        env=environment,
        capture_output=True,
        text=True,
    )


def test_post_prints_figures(tmp_path):
    line_record(tmp_path / "spacing_t2.txt")
    done = run_post(tmp_path, seed="10001")
    assert done.returncode == 0, done.stderr
    assert "error_ps = " in done.stdout
    assert "odd_duty_sensitivity" not in done.stdout


def test_post_fails_without_the_search_result(tmp_path):
    done = run_post(tmp_path, seed="10001")
    assert done.returncode == 1
    assert "spacing_t2.txt" in done.stderr
    assert "error_ps" not in done.stdout


def test_post_fails_on_a_sample_folder_taken_as_nominal(tmp_path):
    line_record(tmp_path / "spacing_t2.txt")
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "spacing_t.txt" in done.stderr


@pytest.mark.parametrize("case", ["spacing_garbled.txt", "spacing_short.txt"])
def test_post_fails_on_a_bad_record(tmp_path, cases, case):
    shutil.copy(cases / case, tmp_path / "spacing_t2.txt")
    done = run_post(tmp_path, seed="10001")
    assert done.returncode == 1
    assert "error_ps" not in done.stdout
