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
MAIN = 1.25e-9
T_BAND = 1 / 480e6
CELL = 500 * PS


def window_columns(t0, period=MAIN, cycles=14, band=2, rise=None, fall=None, high_shift=0.0,
                   odd_share=1.0, vc=1.0, scale=1.0, clock_rises=None, clock_falls=None):
    """One window of the bench's vectors from t0, built edge by edge.

    rise and fall hold the five cell delays, each a number or one value a cycle; scale stretches
    every cell, as a VC away from the target would. The first tap follows the clock, so the odd
    phases move with its falling edge by odd_share.
    """
    step = 5 * PS
    t = t0 + np.arange(0, cycles * period, step)
    base = t0 + 0.3e-9 + period * np.arange(cycles + 4)
    cell = band * period / 5
    rise = [cell] * 5 if rise is None else rise
    fall = [cell] * 5 if fall is None else fall

    columns = {"time": t, "v(vc)": np.full_like(t, vc), "v(band)": np.full_like(t, VDD if band == 2 else 0.0)}
    columns["v(vdd)"] = np.full_like(t, VDD)
    clock_rises = base if clock_rises is None else clock_rises
    clock_falls = base + period / 2 + high_shift if clock_falls is None else clock_falls
    columns["v(clk_in)"] = edge_wave(t, clock_rises, clock_falls, 0, VDD)

    # taps c0 to c5
    rises = [base + 300 * PS]
    falls = [base + period / 2 + 300 * PS + odd_share * high_shift]
    for k in range(5):
        rises.append(rises[-1] + scale * np.broadcast_to(rise[k], base.shape))
        falls.append(falls[-1] + scale * np.broadcast_to(fall[k], base.shape))
    for k in range(6):
        vp = edge_wave(t, rises[k], falls[k], 0.5, 1.3)
        columns[f"v(c{k}p)"] = vp
        columns[f"v(c{k}n)"] = VDD - vp

    # phases from cells 0 to 4, through a fixed buffer delay
    phases = {}
    step_phase = 4 if band == 2 else 2
    for k in range(5):
        even = (step_phase * k) % 10
        phases[even] = rises[k] + 60 * PS
        phases[(even + 5) % 10] = falls[k] + 60 * PS
    for k in range(10):
        edges = phases[k]
        columns[f"v(ph{k})"] = edge_wave(t, edges, edges + period / 2, 0, VDD)
    return columns


WINDOWS = {
    "main": ("t2", 800e6, 0.0, {}),
    "duty_hi": ("t2", 800e6, 10 * PS, {"high_shift": 10 * PS}),
    "duty_lo": ("t2", 800e6, -10 * PS, {"high_shift": -10 * PS}),
    "t_band": ("t", 480e6, 0.0, {"period": T_BAND, "band": 1}),
}


def write_run(folder, kinds=("main",), changes=None):
    """Windows and their segments as the deck writes them: the 2T band's one after another in
    spacing_run_1.txt, the T band's in a transient of its own, spacing_run_2.txt; changes maps
    a window to the builder's arguments."""
    changes = changes or {}
    tables = {}
    rows = ["kind band fin shift run start stop"]
    ends = {}
    for kind in kinds:
        band, fin, shift, arguments = WINDOWS[kind]
        run = 2 if band == "t" else 1
        arguments = dict(arguments, **changes.get(kind, {}))
        columns = window_columns(ends.get(run, 0.0), **arguments)
        tables.setdefault(run, []).append(columns)
        rows.append(f"{kind} {band} {fin:.6e} {shift:.3e} {run} {columns['time'][0]:.6e} {columns['time'][-1]:.6e}")
        ends[run] = columns["time"][-1] + 1e-9
    for run, parts in tables.items():
        merged = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
        write_wrdata(folder / f"spacing_run_{run}.txt", merged)
    (folder / "spacing_segments.txt").write_text("\n".join(rows) + "\n")
    return folder


def nominal_folder(folder, **changes):
    return write_run(folder, spacing.NOMINAL_KINDS, changes)


def test_even_line_has_no_error(tmp_path):
    write_run(tmp_path)
    result = spacing.figures(tmp_path, nominal=False)
    assert result["error_ps"] == pytest.approx(0, abs=0.05)
    assert result["line_delay_ps"] == pytest.approx(2500, abs=0.05)
    assert result["line_scale"] == pytest.approx(1, abs=1e-5)
    assert result["clk_in_duty_ps"] == pytest.approx(0, abs=0.05)
    assert result["spacing_drift_ps"] == pytest.approx(0, abs=0.05)
    assert "t_drift_cell1_ps" not in result


def test_late_phase_gives_its_pairs(tmp_path):
    # c1 rises 5 ps late and c2 catches up, so ph4 alone is 5 ps late
    rise = [505 * PS, 495 * PS, CELL, CELL, CELL]
    write_run(tmp_path, changes={"main": {"rise": rise}})
    result = spacing.figures(tmp_path, nominal=False)
    assert result["error_ps"] == pytest.approx(5, abs=0.05)
    assert result["error_pair"] in (3, 4)
    assert result["pair3_ps"] == pytest.approx(5, abs=0.05)
    assert result["pair4_ps"] == pytest.approx(-5, abs=0.05)
    assert result["drift_cell1_ps"] == pytest.approx(5, abs=0.05)
    assert result["drift_cell2_ps"] == pytest.approx(-5, abs=0.05)


@pytest.mark.parametrize("shift", [7, -7])
def test_input_duty_moves_odd_phases(tmp_path, shift):
    write_run(tmp_path, changes={"main": {"high_shift": shift * PS}})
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
    write_run(tmp_path, changes={"main": {"fall": fall}})
    result = spacing.figures(tmp_path, nominal=False)
    assert result["drift_cell2_ps"] == pytest.approx(drifts[0], abs=0.05)
    assert result["drift_cell4_ps"] == pytest.approx(drifts[1], abs=0.05)
    assert result["spacing_drift_ps"] == pytest.approx(3, abs=0.05)


@pytest.mark.parametrize("scale", [0.96, 1.04])
def test_short_or_long_line_is_taken_to_2t(tmp_path, scale):
    # every cell 4% off, and c1 rises 5 ps late once the line is back at 2T
    rise = [CELL + 5 * PS, CELL - 5 * PS, CELL, CELL, CELL]
    write_run(tmp_path, changes={"main": {"scale": scale, "rise": rise}})
    result = spacing.figures(tmp_path, nominal=False)
    assert result["line_delay_ps"] == pytest.approx(2500 * scale, abs=0.05)
    assert result["line_scale"] == pytest.approx(1 / scale, rel=1e-4)
    assert result["pair3_ps"] == pytest.approx(5, abs=0.05)
    assert result["pair4_ps"] == pytest.approx(-5, abs=0.05)
    assert result["error_ps"] == pytest.approx(5, abs=0.05)


def test_long_line_without_scaling_would_mislead(tmp_path):
    # a line 4% long puts 100 ps on the closing pair unless it is taken back to 2T
    write_run(tmp_path, changes={"main": {"scale": 1.04}})
    result = spacing.figures(tmp_path, nominal=False)
    assert result["error_ps"] == pytest.approx(0, abs=0.05)


def test_nominal_run_adds_t_band_and_duty(tmp_path):
    nominal_folder(tmp_path)
    result = spacing.figures(tmp_path, nominal=True)
    assert result["odd_duty_sensitivity"] == pytest.approx(1, abs=0.01)
    assert result["t_drift_cell5_ps"] == pytest.approx(0, abs=0.05)
    assert result["t_error_ps"] == pytest.approx(0, abs=0.05)


def test_t_band_drift_counts_in_the_worst(tmp_path):
    fall = [T_BAND / 5] * 5
    fall[4] = T_BAND / 5 + 2 * PS
    nominal_folder(tmp_path, t_band={"fall": fall})
    result = spacing.figures(tmp_path, nominal=True)
    assert result["t_drift_cell5_ps"] == pytest.approx(-2, abs=0.05)
    assert result["spacing_drift_ps"] == pytest.approx(2, abs=0.05)


def test_half_sensitivity(tmp_path):
    nominal_folder(tmp_path, duty_hi={"odd_share": 0.5}, duty_lo={"odd_share": 0.5})
    result = spacing.figures(tmp_path, nominal=True)
    assert result["odd_duty_sensitivity"] == pytest.approx(0.5, abs=0.01)


def test_swapped_duty_runs_fail(tmp_path):
    nominal_folder(tmp_path, duty_hi={"high_shift": -10 * PS}, duty_lo={"high_shift": 10 * PS})
    with pytest.raises(MeasurementError, match="longer high"):
        spacing.figures(tmp_path, nominal=True)


# line delay within LINE_TOLERANCE of its target
@pytest.mark.parametrize("scale, passes", [(1.079, True), (1.081, False), (0.921, True), (0.919, False)])
def test_line_tolerance_edges(tmp_path, scale, passes):
    write_run(tmp_path, changes={"main": {"scale": scale}})
    if passes:
        assert spacing.figures(tmp_path, nominal=False)["line_scale"] == pytest.approx(1 / scale, rel=1e-4)
    else:
        with pytest.raises(MeasurementError, match="deck's VC"):
            spacing.figures(tmp_path, nominal=False)


# line delay steady within SETTLE_TOLERANCE over the window
@pytest.mark.parametrize("moved, passes", [(14, True), (16, False), (-14, True), (-16, False)])
def test_settle_tolerance_edges(tmp_path, moved, passes):
    # the last cell lengthens by a fixed step a cycle; six rising edges run through the line
    # in the window, and its two halves sit three cycles apart
    creep = np.arange(18) * moved / 3 * PS
    creep -= creep[9]
    rise = [CELL, CELL, CELL, CELL, CELL + creep]
    fall = [CELL, CELL, CELL, CELL, CELL + creep]
    write_run(tmp_path, changes={"main": {"rise": rise, "fall": fall}})
    if passes:
        spacing.figures(tmp_path, nominal=False)
    else:
        with pytest.raises(MeasurementError, match="moves by"):
            spacing.figures(tmp_path, nominal=False)


def test_drift_of_a_settling_line_cancels(tmp_path):
    # a linear creep of every cell, rising and falling alike, is no duty drift
    # the falling edge comes half a cycle after the rising one, so it has crept half a step more
    creep = np.arange(18) * 0.1 * PS
    rise = [CELL + creep] * 5
    fall = [CELL + creep + 0.05 * PS] * 5
    write_run(tmp_path, changes={"main": {"rise": rise, "fall": fall}})
    result = spacing.figures(tmp_path, nominal=False)
    assert result["spacing_drift_ps"] == pytest.approx(0, abs=0.01)


# VC steady within VC_STEADY
@pytest.mark.parametrize("step, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_vc_steady_edges(tmp_path, step, passes):
    write_run(tmp_path)
    path = tmp_path / "spacing_run_1.txt"
    lines = path.read_text().splitlines()
    header, rows = lines[0], lines[1:]
    vc = header.split().index("v(vc)")
    last = rows[-1].split()
    last[vc] = f"{1.0 + step:.6e}"
    path.write_text("\n".join([header, *rows[:-1], " ".join(last)]) + "\n")
    if passes:
        spacing.figures(tmp_path, nominal=False)
    else:
        with pytest.raises(MeasurementError, match="VC moves"):
            spacing.figures(tmp_path, nominal=False)


# clk_in period steady within PERIOD_STEADY: one rising edge moved by half the spread
@pytest.mark.parametrize("spread, passes", [(0.009, True), (0.011, False)])
def test_clk_in_period_edges(tmp_path, spread, passes):
    base = 0.3e-9 + MAIN * np.arange(18)
    rises = base.copy()
    rises[10] += spread / 2 * MAIN
    write_run(tmp_path, changes={"main": {"clock_rises": rises, "clock_falls": rises + MAIN / 2}})
    if passes:
        spacing.figures(tmp_path, nominal=False)
    else:
        with pytest.raises(MeasurementError, match="period changes"):
            spacing.figures(tmp_path, nominal=False)


# clk_in high time steady within HIGH_TIME_STEADY: one falling edge moved
@pytest.mark.parametrize("moved, passes", [(0.45, True), (0.55, False)])
def test_clk_in_high_time_edges(tmp_path, moved, passes):
    base = 0.3e-9 + MAIN * np.arange(18)
    falls = base + MAIN / 2
    falls[10] += moved * PS
    write_run(tmp_path, changes={"main": {"clock_falls": falls}})
    if passes:
        spacing.figures(tmp_path, nominal=False)
    else:
        with pytest.raises(MeasurementError, match="high time changes"):
            spacing.figures(tmp_path, nominal=False)


def test_clk_in_at_another_frequency_fails(tmp_path):
    write_run(tmp_path)
    segments = tmp_path / "spacing_segments.txt"
    segments.write_text(segments.read_text().replace("8.000000e+08", "7.900000e+08"))
    with pytest.raises(MeasurementError, match="the deck says"):
        spacing.figures(tmp_path, nominal=False)


def test_clk_in_too_few_edges_fails():
    t = np.arange(0, 3e-9, 5 * PS)
    clock = edge_wave(t, [0.5e-9, 1.75e-9], [1.1e-9, 2.4e-9], 0, VDD)
    with pytest.raises(MeasurementError, match="too few"):
        spacing.input_period(t, clock, VDD / 2)


def test_clk_in_without_whole_pulse_fails():
    t = np.arange(0, 1e-9, 5 * PS)
    clock = edge_wave(t, [0.5e-9], [1.2e-9], 0, VDD)
    with pytest.raises(MeasurementError, match="no whole high pulse"):
        spacing.input_high_time(t, clock, VDD / 2)


def test_clk_in_garbled_fails(tmp_path, cases):
    write_run(tmp_path)
    path = tmp_path / "spacing_run_1.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(clk_in)")
    fields = lines[40].split()
    fields[column] = "1.8e+0x"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(Exception, match="not numeric"):
        spacing.figures(tmp_path, nominal=False)


def test_nominal_run_without_t_band_fails(tmp_path):
    write_run(tmp_path, ("main", "duty_hi", "duty_lo"))
    with pytest.raises(MeasurementError, match="no t_band window"):
        spacing.figures(tmp_path, nominal=True)


@pytest.mark.parametrize(
    "row",
    [
        "main t2 8e8 0 1 1e-9", "mian t2 8e8 0 1 1e-9 2e-9", "main t 8e8 0 1 1e-9 2e-9",
        "main t2 8e8 0 1 2e-9 1e-9", "main t2 fast 0 1 1e-9 2e-9", "main t2 -8e8 0 1 1e-9 2e-9",
        "main t2 8e8 0 1 1e-9 nan", "main t2 8e8 0 one 1e-9 2e-9", "main t2 8e8 0 -1 1e-9 2e-9",
    ],
)
def test_garbled_segments_fail(tmp_path, row):
    (tmp_path / "spacing_segments.txt").write_text("kind band fin shift run start stop\n" + row + "\n")
    with pytest.raises(MeasurementError, match="spacing_segments.txt"):
        spacing.read_segments(tmp_path, spacing.SAMPLE_KINDS)


def test_window_listed_twice_fails(tmp_path, cases):
    shutil.copy(cases / "spacing_segments_twice.txt", tmp_path / "spacing_segments.txt")
    with pytest.raises(MeasurementError, match="listed twice"):
        spacing.read_segments(tmp_path, spacing.SAMPLE_KINDS)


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
    write_run(tmp_path)
    done = run_post(tmp_path, seed="10001")
    assert done.returncode == 0, done.stderr
    assert "error_ps = " in done.stdout
    assert "odd_duty_sensitivity" not in done.stdout


def test_post_fails_without_the_run(tmp_path):
    done = run_post(tmp_path, seed="10001")
    assert done.returncode == 1
    assert "spacing_segments.txt" in done.stderr
    assert "error_ps" not in done.stdout


def test_post_fails_on_a_sample_folder_taken_as_nominal(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "duty_hi" in done.stderr


@pytest.mark.parametrize("case", ["spacing_garbled.txt", "spacing_short.txt"])
def test_post_fails_on_a_bad_record(tmp_path, cases, case):
    shutil.copy(cases / case, tmp_path / "spacing_run_1.txt")
    (tmp_path / "spacing_segments.txt").write_text("kind band fin shift run start stop\nmain t2 8e8 0 1 0 1e-9\n")
    done = run_post(tmp_path, seed="10001")
    assert done.returncode == 1
    assert "spacing_run_1.txt" in done.stderr
    assert "error_ps" not in done.stdout


def test_nominal_run_without_the_t_band_record_fails(tmp_path):
    nominal_folder(tmp_path)
    (tmp_path / "spacing_run_2.txt").unlink()
    with pytest.raises(FileNotFoundError, match="spacing_run_2.txt"):
        spacing.figures(tmp_path, nominal=True)


def test_post_keeps_the_2t_figures_when_the_t_band_misses(tmp_path):
    # a T band line 20% long is refused, and only its own figures go
    nominal_folder(tmp_path, t_band={"scale": 1.2})
    with pytest.raises(MeasurementError, match="t_band window"):
        spacing.figures(tmp_path, nominal=True)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "error_ps = " in done.stdout
    assert "odd_duty_sensitivity" in done.stdout
    assert "t_error_ps" not in done.stdout
    assert "t_band window" in done.stderr
