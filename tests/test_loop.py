import subprocess
import sys

import numpy as np
import pytest

from conftest import edge_wave, write_wrdata
from quorum_taps import loop

PS = 1e-12
VDD = 1.8
SETTLE = 0.88
OFFSETS = {3: 3 * PS, 7: -5 * PS, 8: -2 * PS}
BANDS = {1: "t", 2: "2t"}


def settling_errors(count, static=4 * PS, start=-400 * PS):
    return static + (start - static) * SETTLE ** np.arange(count)


def ringing_errors(count):
    n = np.arange(count)
    return (-1.0) ** n * (30 + 370 * 0.9**n) * PS


def write_loop(
    path, period, band_cycles, errors, flag_at=None, current_name="i(vsup)", pulses=True,
    stop_at=None, early_fed=False, duty=0.0, harm_level=None, harm_changes=(), phases_until=np.inf,
    lost_fed=None, duty_tail=(0, 0.0), phase_start=0.3e-9, current_drift=0.0,
):
    """Closed-loop record, returning the feedback edges and the end of the record.

    stop_at ends the feedback and the phases at that comparison and leaves up and up_wide
    stuck high from there on. The harmonic sample starts at harm_level (the band's own level of a
    true lock unless given) and takes the other level at each of harm_changes. The last
    duty_tail[0] input clock pulses are high for half a period plus duty_tail[1].
    """
    compare = band_cycles * period
    count = errors.size
    step = period / 100
    t = np.arange(0, (count + 2) * compare, step)
    end = stop_at if stop_at is not None else count

    def high(rises, falls):
        return edge_wave(t, rises, falls, 0.0, VDD) if len(rises) else np.zeros_like(t)

    # detector inputs, led by a masked reference edge
    ref = (np.arange(count + 1) + 0.5) * compare
    fed = ref[1:] + errors
    fed_edges = fed[:end]
    if early_fed:
        fed_edges = np.concatenate([[ref[0] + 100 * PS], fed_edges])
    if lost_fed is not None:
        fed_edges = np.delete(fed_edges, lost_fed)
    columns = {"time": t}
    columns["v(ref)"] = high(ref, ref + compare / 2)
    columns["fed"] = high(fed_edges, fed_edges + compare / 2)

    # detector pulses and window flags
    ref = ref[1:]
    late = errors >= 0
    up_rise = ref + 50 * PS
    up_fall = np.where(late, fed, ref) + 150 * PS
    dn_rise = fed + 50 * PS
    dn_fall = np.where(late, fed, ref) + 150 * PS
    if not pulses:
        columns["up"] = columns["dn"] = np.zeros_like(t)
    elif stop_at is None:
        columns["up"] = high(up_rise, up_fall)
        columns["dn"] = high(dn_rise, dn_fall)
    else:
        columns["up"] = high(up_rise[: end + 1], up_fall[:end])
        columns["dn"] = high(dn_rise[:end], dn_fall[:end])
    wide = np.abs(errors) > 60 * PS
    if flag_at is not None:
        wide[flag_at] = True
    wide[end:] = False
    up_flags = ref[wide & late]
    dn_flags = ref[wide & ~late]
    up_rises = up_flags + 200 * PS
    if stop_at is not None:
        up_rises = np.append(up_rises, ref[end] + 200 * PS)
    columns["up_wide"] = high(up_rises, up_flags + 400 * PS)
    columns["dn_wide"] = high(dn_flags + 200 * PS, dn_flags + 400 * PS)

    columns["v(vc)"] = 1.0 + 0.8 * np.exp(-t / 40e-9)
    columns["vdd"] = np.full_like(t, VDD)
    columns[current_name] = -(2e-3 + current_drift * t + 5e-3 * np.sin(2 * np.pi * t / period))

    # ten phases, a few of them skewed
    cycles = np.arange(int(t[-1] / period) + 1) * period + phase_start
    cycles = cycles[cycles < t[-1] - 50 * PS]
    cycles = cycles[cycles < phases_until]
    if stop_at is not None:
        cycles = cycles[cycles < ref[end] - period]
    for k in range(10):
        rises = cycles + k * period / 10 + OFFSETS.get(k, 0.0)
        columns[f"v(ph{k})"] = high(rises, rises + period / 2)

    # input clock with its duty offset, and the harmonic sample
    clock = np.arange(int(t[-1] / period)) * period + 0.1e-9
    offsets = np.full(clock.size, duty)
    offsets[clock.size - duty_tail[0]:] = duty_tail[1]
    columns["clk_in"] = high(clock, clock + period / 2 + offsets)
    level = (band_cycles == 2) if harm_level is None else harm_level
    flips = np.searchsorted(np.asarray(harm_changes, dtype=float), t, side="right")
    columns["harm"] = VDD * np.where(flips % 2, 1 - level, level)
    write_wrdata(path, columns)
    return fed, t[-1]


def write_ripple(path, period, amplitudes, begin=0.0, edges=53, vc=0.97, vc_name="v(xdll.vc)", tail=0.0):
    """Ripple record from begin, whose phase k wobbles by +a, -a, -a, +a after five start-up edges.

    The record before begin stands for the acquisition and carries no phase edge.
    """
    lead = np.linspace(0, begin, 20, endpoint=False) if begin > 0 else np.empty(0)
    t = np.concatenate([lead, begin + np.arange(0, 0.3e-9 + edges * period + tail, period / 100)])
    columns = {"time": t, "v(vdd)": np.full_like(t, VDD), vc_name: vc + 0.01 * np.sin((t - begin) / 5e-9)}
    for k in range(10):
        rises = begin + 0.3e-9 + np.arange(edges) * period + k * period / 10
        rises[:5] += 200 * PS
        rises[5:] += amplitudes.get(k, 0.0) * np.resize([1.0, -1.0, -1.0, 1.0], edges - 5)
        columns[f"v(ph{k})"] = edge_wave(t, rises, rises + period / 2, 0.0, VDD)
    write_wrdata(path, columns)
    return t[-1]


def arguments(bench, folder, band, end, ripple_end=None, ripple_from=None):
    """Command line of the post script, the ripple run judged from the lock run's stop unless given."""
    line = [bench, str(folder), "--band", band, "--stop", f"{end:.9e}"]
    if ripple_end is not None:
        start = end if ripple_from is None else ripple_from
        line += ["--ripple-stop", f"{ripple_end:.9e}", "--ripple-from", f"{start:.9e}"]
    return line


def run_cli(line, root):
    run = subprocess.run(
        [sys.executable, "-B", "-m", "quorum_taps.loop"] + line,
        cwd=root, capture_output=True, text=True, timeout=60,
    )
    printed = {}
    for text in run.stdout.splitlines():
        name, value = text.split(" = ")
        printed[name] = float(value)
    return run, printed


def loop_record(tmp_path, errors, amplitudes=None, **options):
    """2T-band loop record at 800 MHz with its ripple run, and the command line that judges both."""
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, errors, **options)
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE if amplitudes is None else amplitudes, end)
    return end, ripple_end, arguments("loop", tmp_path, "2t", end, ripple_end)


def mean_vc(t0, t1):
    tau = 40e-9
    return 1.0 + 0.8 * tau * (np.exp(-t0 / tau) - np.exp(-t1 / tau)) / (t1 - t0)


RIPPLE = {2: 4 * PS, 6: 7 * PS}


# lock and in-lock figures

@pytest.mark.parametrize("bench, period, band_cycles", [("lock_t", 2e-9, 1), ("loop", 1.25e-9, 2)])
def test_loop_cli_locks(tmp_path, root, bench, period, band_cycles):
    settled = np.flatnonzero(np.abs(settling_errors(400)) > 25 * PS)[-1] + 1
    flag_at = settled + 5
    lock = flag_at + 1
    errors = settling_errors(lock + 120)
    # a feedback edge before the first comparison must not start the count
    # the supply current creeps by 1 mA over 400 ns, so the power tells its window
    drift = 1e-3 / 400e-9
    fed, end = write_loop(
        tmp_path / f"{bench}.txt", period, band_cycles, errors, flag_at, early_fed=True, duty=6 * PS,
        duty_tail=(21, -30 * PS), current_drift=drift,
    )
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE, end)
    line = arguments(bench, tmp_path, BANDS[band_cycles], end, ripple_end if bench == "loop" else None)

    run, printed = run_cli(line, root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 1
    assert printed["lock_cycles"] == lock * band_cycles
    assert printed["static_error_ps"] == pytest.approx(abs(errors[lock:].mean()) / PS, rel=1e-4)
    assert printed["vc_lock"] == pytest.approx(mean_vc(fed[lock], end), rel=1e-5)
    ph0 = np.arange(int(end / period) + 1) * period + 0.3e-9
    ph0 = ph0[(ph0 >= fed[lock]) & (ph0 < end - 50 * PS)]
    assert printed["power_mw"] == pytest.approx(1.8 * (2 + drift * (ph0[0] + ph0[-1]) / 2 * 1e3), rel=1e-5)
    assert printed["spacing_error_ps"] == pytest.approx(5.0, rel=1e-4)
    assert printed["compare_period_ps"] == pytest.approx(band_cycles * period / PS, rel=1e-6)
    assert printed["input_mhz"] == pytest.approx(1e-6 / period, rel=1e-6)
    assert printed["comparisons"] == errors.size
    assert "final_error_ps" not in printed

    # the error settles from -400 ps to +4 ps, so it overshoots by 1%
    assert printed["start_error_ps"] == pytest.approx(-400, rel=1e-4)
    assert printed["overshoot_pct"] == pytest.approx(1.0, rel=1e-3)
    # whole cycles in lock, of which the last 20 are 30 ps short of half a period
    clock = np.arange(int(end / period)) * period + 0.1e-9
    cycles = np.count_nonzero(clock >= fed[lock]) - 1
    duty = (6 * (cycles - 20) - 30 * 20) / cycles
    assert printed["clk_in_duty_ps"] == pytest.approx(duty, abs=1e-3)
    # c2 samples low against c0 in a T-band lock and high in a 2T-band lock
    assert printed["harm_in_lock"] == band_cycles - 1

    if bench == "loop":
        assert printed["ripple_jitter_pp_ps"] == pytest.approx(14.0, rel=1e-4)
        assert printed["ripple_worst_phase"] == 6
        assert printed["ripple_vc_start"] == pytest.approx(0.97, abs=1e-9)
    else:
        assert "ripple_jitter_pp_ps" not in printed

    table = (tmp_path / f"{bench}_errors.csv").read_text().splitlines()
    assert table[0] == "time_ns,error_ps"
    assert len(table) == 1 + errors.size
    assert float(table[1].split(",")[1]) == pytest.approx(errors[0] / PS, abs=1e-3)


def settle_across_the_limit(held):
    """Errors under the flag window that cross 25 ps at comparison 30, then hold for `held`.

    Comparison 29 reads -28 ps (inside 30 ps) and comparison 31 -14 ps (outside 12.5 ps), so a
    lock point of 30 comes from the 25 ps limit alone.
    """
    approach = np.array([-55, -50, -45, -40, -35, -32, -30, -28]) * PS
    settle = np.array([-20, -14, -9, -6, -4, -3]) * PS
    errors = np.concatenate([np.linspace(-400, -58, 22) * PS, approach, settle])
    return np.concatenate([errors, np.full(held - settle.size, 3 * PS)])


@pytest.mark.parametrize("held, locked", [(99, 0), (100, 1)])
def test_loop_cli_lock_needs_100_comparisons_within_25_ps(tmp_path, root, held, locked):
    errors = settle_across_the_limit(held)
    assert np.abs(errors[30:]).max() <= 25 * PS < np.abs(errors[29])
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, errors)
    run, printed = run_cli(arguments("lock_t", tmp_path, "t", end), root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == locked
    if locked:
        assert printed["lock_cycles"] == 30
    else:
        assert printed["final_error_ps"] == pytest.approx(3.0, rel=1e-4)


def test_loop_cli_lock_point_without_flags_in_the_2t_band(tmp_path, root):
    errors = -settle_across_the_limit(130)
    end, _, line = loop_record(tmp_path, errors)
    run, printed = run_cli(line, root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 1
    assert printed["lock_cycles"] == 60
    assert printed["start_error_ps"] == pytest.approx(400, rel=1e-4)


def test_loop_cli_reports_no_lock(tmp_path, root):
    # the largest of the last 20 errors is the 20th from the end, and a larger one comes before it
    errors = ringing_errors(150)
    errors[-21:-19] = [320 * PS, -250 * PS]
    _, end = write_loop(
        tmp_path / "lock_t.txt", 2e-9, 1, errors, current_name="vsup#branch", duty=-3 * PS,
        duty_tail=(11, 9 * PS),
    )
    run, printed = run_cli(arguments("lock_t", tmp_path, "t", end), root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 0
    assert printed["final_error_ps"] == pytest.approx(250, rel=1e-4)
    for name in ("lock_cycles", "static_error_ps", "vc_lock", "power_mw", "spacing_error_ps", "harm_in_lock"):
        assert name not in printed

    # +400 ps first, then -363 ps on the far side
    assert printed["start_error_ps"] == pytest.approx(400, rel=1e-4)
    assert printed["overshoot_pct"] == pytest.approx(100 * 363 / 400, rel=1e-4)
    # the last 20 whole cycles, of which the last 10 are 9 ps long
    assert printed["clk_in_duty_ps"] == pytest.approx(3.0, abs=1e-3)


def test_loop_cli_unlocked_loop_gives_no_ripple_jitter(tmp_path, root):
    end, _, line = loop_record(tmp_path, ringing_errors(150))
    run, printed = run_cli(line, root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 0
    assert "ripple_jitter_pp_ps" not in printed
    assert "did not lock" in run.stderr
    assert printed["ripple_vc_start"] == pytest.approx(0.97, abs=1e-9)


def test_loop_cli_stopped_line_is_not_locked(tmp_path, root):
    errors = settling_errors(300)
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, errors, stop_at=150)
    run, printed = run_cli(arguments("lock_t", tmp_path, "t", end), root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 0
    for name in ("lock_cycles", "static_error_ps", "power_mw", "spacing_error_ps"):
        assert name not in printed


@pytest.mark.parametrize("until", [300e-9, 402.3e-9])
def test_loop_cli_phases_that_stop_in_lock_fail(tmp_path, capsys, until):
    # The record ends at 403.98 ns and ph0 rises last at 402.3 ns, so the second case leaves
    # 1.84 input periods without a ph0 edge.
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(200), phases_until=until)
    assert loop.main(arguments("lock_t", tmp_path, "t", end)) != 0
    assert "ph0 stops" in capsys.readouterr().err


@pytest.mark.parametrize("start, until, passes", [(1.18e-9, 403e-9, True), (0.78e-9, 402e-9, False)])
def test_loop_cli_ph0_may_end_one_and_a_half_periods_before_the_record(tmp_path, capsys, start, until, passes):
    # The record ends at 403.98 ns and ph0 last rises at 401.18 or 400.78 ns (1.4 or 1.6 periods).
    _, end = write_loop(
        tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(200), phases_until=until, phase_start=start,
    )
    status = loop.main(arguments("lock_t", tmp_path, "t", end))
    output = capsys.readouterr()
    if passes:
        assert status == 0, output.err
        assert "locked = 1" in output.out
    else:
        assert status != 0
        assert "ph0 stops at 400.780 ns" in output.err


def test_loop_cli_phases_that_stop_before_the_lock_fail(tmp_path, capsys):
    # the error settles at comparison 21, at 45 ns, after ph0 has stopped
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(200), phases_until=30e-9)
    assert loop.main(arguments("lock_t", tmp_path, "t", end)) != 0
    assert "holds no whole input cycle" in capsys.readouterr().err


@pytest.mark.parametrize("peak, counted", [(0.55, True), (0.45, False)])
def test_window_flag_counts_from_half_the_supply(peak, counted):
    # a runt pulse on up_wide from 2 to 3 ns that peaks at a fraction of VDD
    t = np.linspace(0, 5e-9, 501)
    runt = peak * VDD * np.clip(1 - np.abs(t - 2.5e-9) / 0.5e-9, 0, 1)
    data = {"time": t, "vdd": np.full_like(t, VDD), "up_wide": runt, "dn_wide": np.zeros_like(t)}
    flags = loop.flag_intervals(data)
    if counted:
        half_width = (1 - 0.5 / peak) * 0.5e-9
        np.testing.assert_allclose(flags, [[2.5e-9 - half_width, 2.5e-9 + half_width]], atol=1e-15)
    else:
        assert flags.shape == (0, 2)


def test_median_period_needs_three_edges():
    assert loop.median_period(np.array([1.0, 3.0, 6.0]), "ref") == 2.5
    with pytest.raises(loop.MeasurementError, match="ref has 2 rising edges"):
        loop.median_period(np.array([1.0, 3.0]), "ref")


@pytest.mark.parametrize("late, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_loop_cli_record_may_end_a_millionth_before_the_stop_time(tmp_path, capsys, late, passes):
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(200))
    status = loop.main(arguments("lock_t", tmp_path, "t", end * (1 + late)))
    assert (status == 0) == passes
    if not passes:
        assert "before the stop time" in capsys.readouterr().err


def test_loop_cli_short_record_fails(tmp_path, root):
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(200))
    run, printed = run_cli(arguments("lock_t", tmp_path, "t", end + 10e-9), root)
    assert run.returncode != 0
    assert printed == {}
    assert "before the stop time" in run.stderr


# harmonic check

LOCK_AT = 21


@pytest.mark.parametrize("band_cycles", [1, 2])
def test_loop_cli_lock_at_the_wrong_multiple_is_no_lock(tmp_path, root, band_cycles):
    errors = settling_errors(200)
    assert np.flatnonzero(np.abs(errors) > 25 * PS)[-1] + 1 == LOCK_AT
    wrong = band_cycles == 1
    _, end = write_loop(tmp_path / "lock_t.txt", 1.25e-9, band_cycles, errors, harm_level=wrong)
    run, printed = run_cli(arguments("lock_t", tmp_path, BANDS[band_cycles], end), root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 0
    assert printed["harm_in_lock"] == wrong
    assert "final_error_ps" in printed and "static_error_ps" not in printed
    assert "harmonic sample" in run.stderr


@pytest.mark.parametrize("band_cycles", [1, 2])
@pytest.mark.parametrize("shift, locked", [(-0.2e-9, 1), (0.2e-9, 0)])
def test_loop_cli_harmonic_sample_is_judged_from_the_lock_point(tmp_path, root, band_cycles, shift, locked):
    """The sample comes to the band's level 0.2 ns before or after the lock point's edge."""
    errors = settling_errors(200)
    period = 1.25e-9
    fed, end = write_loop(
        tmp_path / "lock_t.txt", period, band_cycles, errors,
        harm_level=band_cycles == 1, harm_changes=[(LOCK_AT + 1.5) * band_cycles * period + errors[LOCK_AT] + shift],
    )
    run, printed = run_cli(arguments("lock_t", tmp_path, BANDS[band_cycles], end), root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == locked
    if locked:
        assert printed["harm_in_lock"] == band_cycles - 1
        assert printed["lock_cycles"] == LOCK_AT * band_cycles
    else:
        assert "harm_in_lock" not in printed
        assert "changes" in run.stderr


@pytest.mark.parametrize("band_cycles", [1, 2])
def test_loop_cli_harmonic_glitch_in_lock_is_no_lock(tmp_path, root, band_cycles):
    # the sample takes the wrong level for 0.3 ns, 0.5 ns after the lock point's edge
    errors = settling_errors(200)
    period = 1.25e-9
    glitch = (LOCK_AT + 1.5) * band_cycles * period + errors[LOCK_AT] + 0.5e-9
    _, end = write_loop(tmp_path / "lock_t.txt", period, band_cycles, errors, harm_changes=[glitch, glitch + 0.3e-9])
    run, printed = run_cli(arguments("lock_t", tmp_path, BANDS[band_cycles], end), root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 0
    assert "changes" in run.stderr


def test_loop_cli_band_must_match_the_record(tmp_path, capsys):
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(200))
    assert loop.main(arguments("lock_t", tmp_path, "2t", end)) != 0
    assert "1.00 input periods" in capsys.readouterr().err


@pytest.mark.parametrize(
    "band, band_cycles, passes", [("t", 1.08, True), ("t", 1.12, False), ("2t", 1.92, True), ("2t", 1.88, False)],
)
def test_loop_cli_reference_period_within_a_tenth_of_the_band(tmp_path, capsys, band, band_cycles, passes):
    _, end = write_loop(tmp_path / "lock_t.txt", 1.25e-9, band_cycles, settling_errors(200), harm_level=band == "2t")
    status = loop.main(arguments("lock_t", tmp_path, band, end))
    error = capsys.readouterr().err
    assert (status == 0) == passes, error
    if not passes:
        assert f"{band_cycles:.2f} input periods" in error


# pairing of the detector's edges

@pytest.mark.parametrize("sign", [1, -1])
def test_loop_cli_reads_a_large_start_error_in_arrival_order(tmp_path, root, sign):
    # 0.45 of the 2.5 ns compare period, near the slow corner's +1.12 ns
    errors = settling_errors(200, start=sign * 1125 * PS)
    end, _, line = loop_record(tmp_path, errors)
    run, printed = run_cli(line, root)
    assert run.returncode == 0, run.stderr
    assert printed["start_error_ps"] == pytest.approx(sign * 1125, rel=1e-6)
    assert printed["comparisons"] == errors.size


def test_loop_cli_refuses_a_reference_first_error_over_half_a_compare_period(tmp_path, capsys):
    errors = settling_errors(200, start=1500 * PS)
    _, _, line = loop_record(tmp_path, errors)
    assert loop.main(line) != 0
    assert "beyond half" in capsys.readouterr().err


def test_loop_cli_reads_a_feedback_first_start_over_half_a_compare_period(tmp_path, root):
    # 0.6 of the 2.5 ns compare period early, as the feedback-side start gives at ff
    errors = settling_errors(200, start=-1500 * PS)
    _, _, line = loop_record(tmp_path, errors)
    run, printed = run_cli(line, root)
    assert run.returncode == 0, run.stderr
    assert printed["start_error_ps"] == pytest.approx(-1500, rel=1e-6)


def test_loop_cli_lost_feedback_edge_fails(tmp_path, capsys):
    _, _, line = loop_record(tmp_path, settling_errors(200), lost_fed=120)
    assert loop.main(line) != 0
    assert "beyond half" in capsys.readouterr().err


def test_loop_cli_without_comparisons_fails(tmp_path, capsys):
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(130), pulses=False)
    assert loop.main(arguments("lock_t", tmp_path, "t", end)) != 0
    assert "no comparison" in capsys.readouterr().err


# ripple run

@pytest.mark.parametrize("amplitudes, worst", [({2: 4 * PS, 6: 7 * PS}, 6), ({2: 7 * PS, 6: 4 * PS}, 2)])
def test_loop_cli_ripple_worst_phase_either_order(tmp_path, root, amplitudes, worst):
    _, _, line = loop_record(tmp_path, settling_errors(200), amplitudes)
    run, printed = run_cli(line, root)
    assert run.returncode == 0, run.stderr
    assert printed["ripple_jitter_pp_ps"] == pytest.approx(14.0, rel=1e-4)
    assert printed["ripple_worst_phase"] == worst


def test_loop_cli_needs_ripple_run(tmp_path, capsys):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    assert loop.main(arguments("loop", tmp_path, "2t", end, end + 70e-9)) != 0
    assert "loop_ripple.txt" in capsys.readouterr().err


def test_loop_cli_ripple_phase_that_stops_fails(tmp_path, capsys):
    _, _, line = loop_record(tmp_path, settling_errors(200))
    path = tmp_path / "loop_ripple.txt"
    rows = path.read_text().splitlines()
    # ph4 held low over the last fifth of the record
    column = rows[0].split().index("v(ph4)")
    for index in range(len(rows) * 4 // 5, len(rows)):
        fields = rows[index].split()
        fields[column] = "0"
        rows[index] = " ".join(fields)
    path.write_text("\n".join(rows) + "\n")
    assert loop.main(line) != 0
    assert "ph4 stops" in capsys.readouterr().err


@pytest.mark.parametrize("vc_name", ["vc", "v(vc)", "v(xdll.vc)"])
def test_loop_cli_ripple_vc_names(tmp_path, root, vc_name):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE, end, vc=1.23, vc_name=vc_name)
    run, printed = run_cli(arguments("loop", tmp_path, "2t", end, ripple_end), root)
    assert run.returncode == 0, run.stderr
    assert printed["ripple_vc_start"] == pytest.approx(1.23, abs=1e-9)


@pytest.mark.parametrize("vc_name", ["v(xdll.vcx)", None])
def test_loop_cli_ripple_without_one_vc_fails(tmp_path, capsys, vc_name):
    _, _, line = loop_record(tmp_path, settling_errors(200))
    path = tmp_path / "loop_ripple.txt"
    if vc_name is None:
        # both names at once
        rows = path.read_text().splitlines()
        rows = [row + (" vc" if index == 0 else " 1.0") for index, row in enumerate(rows)]
        path.write_text("\n".join(rows) + "\n")
    else:
        path.write_text(path.read_text().replace("v(xdll.vc)", vc_name, 1))
    assert loop.main(line) != 0
    assert "xdll.vc" in capsys.readouterr().err


@pytest.mark.parametrize("tail, passes", [(0.4, True), (0.62, False)])
def test_loop_cli_ripple_phase_may_end_one_and_a_half_periods_before_the_record(tmp_path, capsys, tail, passes):
    # ph0 rises last 0.99 input periods before the record's end, to which the tail is added
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE, end, tail=tail * 1.25e-9)
    status = loop.main(arguments("loop", tmp_path, "2t", end, ripple_end))
    output = capsys.readouterr()
    if passes:
        assert status == 0, output.err
        assert "ripple_jitter_pp_ps = 14" in output.out
    else:
        assert status != 0
        assert "ph0 stops" in output.err


def test_ripple_phase_with_two_edges_fails(tmp_path):
    path = tmp_path / "loop_ripple.txt"
    end = write_ripple(path, 1.25e-9, RIPPLE)
    data = loop.read_wrdata(path, loop.RIPPLE_VECTORS)
    t = data["time"]
    data["ph3"] = edge_wave(t, [1e-9, 3e-9], [2e-9, end - 1e-9], 0.0, VDD)
    with pytest.raises(loop.MeasurementError, match="ph3 has 2 rising edges"):
        loop.analyse_ripple(data, end, 0.0, 0.0)
    data["ph3"] = edge_wave(t, [1e-9, 3e-9, 5e-9], [2e-9, 4e-9, end - 1e-9], 0.0, VDD)
    with pytest.raises(loop.MeasurementError, match="ph3 stops"):
        loop.analyse_ripple(data, end, 0.0, 0.0)


def test_loop_cli_short_ripple_run_fails(tmp_path, capsys):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE, end)
    assert loop.main(arguments("loop", tmp_path, "2t", end, ripple_end + 5e-9)) != 0
    assert "ripple run ends" in capsys.readouterr().err


def test_loop_cli_garbled_ripple_fails(tmp_path, capsys):
    _, _, line = loop_record(tmp_path, settling_errors(200))
    path = tmp_path / "loop_ripple.txt"
    rows = path.read_text().splitlines()
    rows[50] = rows[50].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    assert loop.main(line) != 0
    assert "loop_ripple.txt" in capsys.readouterr().err


def test_loop_cli_ripple_from_drops_restart(tmp_path, root):
    end, ripple_end, line = loop_record(tmp_path, settling_errors(200))
    path = tmp_path / "loop_ripple.txt"
    run, printed = run_cli(line, root)
    assert printed["ripple_jitter_pp_ps"] == pytest.approx(14.0, rel=1e-4)

    # a restart that disturbs the first 12 edges by 30 ps is judged unless it is cut off
    data = np.loadtxt(path, skiprows=1)
    names = path.read_text().splitlines()[0].split()
    t = data[:, 0]
    for k in range(10):
        rises = end + 0.3e-9 + np.arange(53) * 1.25e-9 + k * 1.25e-10
        rises[:5] += 200 * PS
        rises[5:12] += 30 * PS
        rises[5:] += RIPPLE.get(k, 0.0) * np.resize([1.0, -1.0, -1.0, 1.0], 48)
        data[:, names.index(f"v(ph{k})")] = edge_wave(t, rises, rises + 0.625e-9, 0.0, VDD)
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")
    run, printed = run_cli(line, root)
    assert printed["ripple_jitter_pp_ps"] > 30
    run, printed = run_cli(arguments("loop", tmp_path, "2t", end, ripple_end, end + 16e-9), root)
    assert run.returncode == 0, run.stderr
    assert printed["ripple_jitter_pp_ps"] == pytest.approx(14.0, rel=1e-4)


@pytest.mark.parametrize("early, passes", [(0.0, True), (1e-12, False), (20e-9, False)])
def test_loop_cli_ripple_window_starts_after_the_lock_run(tmp_path, root, early, passes):
    end, ripple_end, _ = loop_record(tmp_path, settling_errors(200))
    run, printed = run_cli(arguments("loop", tmp_path, "2t", end, ripple_end, end - early), root)
    assert (run.returncode == 0) == passes, run.stderr
    if passes:
        assert printed["ripple_jitter_pp_ps"] == pytest.approx(14.0, rel=1e-4)
    else:
        assert "before the lock run stops" in run.stderr


@pytest.mark.parametrize("window, passes", [(20e-9, True), (19.9e-9, False)])
def test_loop_cli_ripple_window_of_one_period(tmp_path, root, window, passes):
    end, ripple_end, _ = loop_record(tmp_path, settling_errors(200))
    run, _ = run_cli(arguments("loop", tmp_path, "2t", end, ripple_end, ripple_end - window), root)
    assert (run.returncode == 0) == passes, run.stderr
    if not passes:
        assert "under one ripple period" in run.stderr


def test_loop_cli_judges_lock_up_to_stop(tmp_path, root):
    settled = np.flatnonzero(np.abs(settling_errors(400)) > 25 * PS)[-1] + 1
    count = settled + 120
    # the ripple window after the stop time may carry any error without undoing the lock
    errors = np.concatenate([settling_errors(count), np.full(30, 300 * PS)])
    end, ripple_end, _ = loop_record(tmp_path, errors)
    stop = (count + 1) * 2.5e-9
    run, printed = run_cli(arguments("loop", tmp_path, "2t", stop, ripple_end, end), root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 1
    assert printed["comparisons"] == count

    run, printed = run_cli(arguments("loop", tmp_path, "2t", end, ripple_end), root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 0


# command line

@pytest.mark.parametrize("stop", ["400", "400n", "0.4u", "4e-7", "4e-7s", "4e5p", "4e8f", "4e-4m"])
def test_stop_time_in_spice_units(stop):
    expected = 400.0 if stop == "400" else 400e-9
    assert loop.spice_time(stop) == pytest.approx(expected)


@pytest.mark.parametrize(
    "line",
    [
        ["loop"],
        ["loop", "--band", "2t", "--stop", "400x", "--ripple-stop", "70n", "--ripple-from", "400n"],
        ["loop", "--band", "2t", "--stop", "-4n", "--ripple-stop", "70n", "--ripple-from", "400n"],
        ["loop", "--band", "2t", "--stop", "0n", "--ripple-stop", "70n", "--ripple-from", "400n"],
        ["loop", "--band", "2t", "--stop", "400n"],
        ["loop", "--band", "2t", "--stop", "400n", "--ripple-stop", "500n"],
        ["loop", "--band", "2t", "--stop", "400n", "--ripple-from", "420n"],
        ["loop", "--stop", "400n", "--ripple-stop", "500n", "--ripple-from", "420n"],
        ["loop", "--band", "3t", "--stop", "400n", "--ripple-stop", "500n", "--ripple-from", "420n"],
        ["lock_t", "--band", "t", "--stop", "480n", "--ripple-stop", "70n"],
        ["lock_t", "--band", "t", "--stop", "480n", "--ripple-from", "500n"],
        ["lock_t", "--stop", "480n"],
        ["../lock_t", "--band", "t", "--stop", "480n"],
    ],
)
def test_loop_cli_needs_the_right_arguments(tmp_path, line):
    with pytest.raises(SystemExit) as exit_info:
        loop.main(line[:1] + [str(tmp_path)] + line[1:])
    assert exit_info.value.code != 0


def test_loop_cli_reads_the_record_named_by_the_bench(tmp_path, root):
    _, end = write_loop(tmp_path / "loop_release.txt", 1.25e-9, 2, settling_errors(200))
    run, printed = run_cli(arguments("loop_release", tmp_path, "2t", end), root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 1
    assert (tmp_path / "loop_release_errors.csv").is_file()


def test_loop_cli_needs_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        loop.main(["lock_t", "--band", "t", "--stop", "480n"])
    assert exit_info.value.code != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_loop_cli_missing_file_fails(tmp_path, capsys):
    line = ["loop", str(tmp_path), "--band", "2t", "--stop", "400n", "--ripple-stop", "500n", "--ripple-from", "420n"]
    assert loop.main(line) != 0
    assert "loop.txt" in capsys.readouterr().err


def test_loop_cli_missing_vector_fails(tmp_path, capsys):
    path = tmp_path / "lock_t.txt"
    _, end = write_loop(path, 2e-9, 1, settling_errors(130))
    path.write_text(path.read_text().replace("i(vsup)", "i(vpump)", 1))
    assert loop.main(arguments("lock_t", tmp_path, "t", end)) != 0
    assert "vsup#branch" in capsys.readouterr().err
