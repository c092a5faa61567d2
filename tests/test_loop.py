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


def settling_errors(count, static=4 * PS, start=-400 * PS):
    return static + (start - static) * SETTLE ** np.arange(count)


def ringing_errors(count):
    n = np.arange(count)
    return (-1.0) ** n * (30 + 370 * 0.9**n) * PS


def write_loop(
    path, period, band_cycles, errors, flag_at=None, current_name="i(vsup)", pulses=True,
    stop_at=None, early_fed=False, duty=0.0, harm_drop=None, phases_until=np.inf,
):
    """Closed-loop record, returning the feedback edges and the end of the record.

    stop_at ends the feedback and the phases at that comparison and leaves up and up_wide
    stuck high from there on.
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
    columns[current_name] = -(2e-3 + 5e-3 * np.sin(2 * np.pi * t / period))

    # ten phases, a few of them skewed
    cycles = np.arange(int(t[-1] / period) + 1) * period + 0.3e-9
    cycles = cycles[cycles < t[-1] - 50 * PS]
    cycles = cycles[cycles < phases_until]
    if stop_at is not None:
        cycles = cycles[cycles < ref[end] - period]
    for k in range(10):
        rises = cycles + k * period / 10 + OFFSETS.get(k, 0.0)
        columns[f"v(ph{k})"] = high(rises, rises + period / 2)

    # input clock with its duty offset, and the harmonic sample
    clock = np.arange(int(t[-1] / period)) * period + 0.1e-9
    columns["clk_in"] = high(clock, clock + period / 2 + duty)
    columns["harm"] = np.where(t < (np.inf if harm_drop is None else harm_drop), VDD, 0.0)
    write_wrdata(path, columns)
    return fed, t[-1]


def write_ripple(path, period, amplitudes, edges=53, vc=0.97, vc_name="v(xdll.vc)"):
    """Ripple record whose phase k wobbles by +a, -a, -a, +a after five start-up edges."""
    t = np.arange(0, 0.3e-9 + edges * period, period / 100)
    columns = {"time": t, "v(vdd)": np.full_like(t, VDD), vc_name: vc + 0.01 * np.sin(t / 5e-9)}
    for k in range(10):
        rises = 0.3e-9 + np.arange(edges) * period + k * period / 10
        rises[:5] += 200 * PS
        rises[5:] += amplitudes.get(k, 0.0) * np.resize([1.0, -1.0, -1.0, 1.0], edges - 5)
        columns[f"v(ph{k})"] = edge_wave(t, rises, rises + period / 2, 0.0, VDD)
    write_wrdata(path, columns)
    return t[-1]


def stops(bench, end, ripple_end=None):
    arguments = ["--stop", f"{end:.9e}"]
    if bench == "loop":
        arguments += ["--ripple-stop", f"{ripple_end:.9e}"]
    return arguments


def run_cli(bench, folder, root, stop, ripple_stop=None):
    run = subprocess.run(
        [sys.executable, "-B", "-m", "quorum_taps.loop", bench, str(folder)] + stops(bench, stop, ripple_stop),
        cwd=root, capture_output=True, text=True, timeout=60,
    )
    printed = {}
    for text in run.stdout.splitlines():
        name, value = text.split(" = ")
        printed[name] = float(value)
    return run, printed


def mean_vc(t0, t1):
    tau = 40e-9
    return 1.0 + 0.8 * tau * (np.exp(-t0 / tau) - np.exp(-t1 / tau)) / (t1 - t0)


RIPPLE = {2: 4 * PS, 6: 7 * PS}


@pytest.mark.parametrize(
    "bench, period, band_cycles", [("lock_t", 2e-9, 1), ("loop", 1.25e-9, 2)]
)
def test_loop_cli_locks(tmp_path, root, bench, period, band_cycles):
    settled = np.flatnonzero(np.abs(settling_errors(400)) > 25 * PS)[-1] + 1
    flag_at = settled + 5
    lock = flag_at + 1
    errors = settling_errors(lock + 120)
    # a feedback edge before the first comparison must not start the count
    fed, end = write_loop(
        tmp_path / f"{bench}.txt", period, band_cycles, errors, flag_at, early_fed=True, duty=6 * PS
    )
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE)

    run, printed = run_cli(bench, tmp_path, root, end, ripple_end)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 1
    assert printed["lock_cycles"] == lock * band_cycles
    assert printed["static_error_ps"] == pytest.approx(abs(errors[lock:].mean()) / PS, rel=1e-4)
    assert printed["vc_lock"] == pytest.approx(mean_vc(fed[lock], end), rel=1e-5)
    assert printed["power_mw"] == pytest.approx(3.6, rel=1e-5)
    assert printed["spacing_error_ps"] == pytest.approx(5.0, rel=1e-4)
    assert printed["compare_period_ps"] == pytest.approx(band_cycles * period / PS, rel=1e-6)
    assert printed["input_mhz"] == pytest.approx(1e-6 / period, rel=1e-6)
    assert printed["comparisons"] == errors.size
    assert "final_error_ps" not in printed

    # the error settles from -400 ps to +4 ps, so it overshoots by 1%
    assert printed["start_error_ps"] == pytest.approx(-400, rel=1e-4)
    assert printed["overshoot_pct"] == pytest.approx(1.0, rel=1e-3)
    assert printed["clk_in_duty_ps"] == pytest.approx(6.0, abs=1e-3)
    assert printed["harm_in_lock"] == 1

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


def test_loop_cli_reports_no_lock(tmp_path, root):
    errors = ringing_errors(150)
    _, end = write_loop(tmp_path / "loop.txt", 2e-9, 1, errors, current_name="vsup#branch", duty=-3 * PS)
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE)
    run, printed = run_cli("loop", tmp_path, root, end, ripple_end)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 0
    assert printed["final_error_ps"] == pytest.approx(np.abs(errors[-20:]).max() / PS, rel=1e-4)
    for name in ("lock_cycles", "static_error_ps", "vc_lock", "power_mw", "spacing_error_ps", "harm_in_lock"):
        assert name not in printed

    # +400 ps first, then -363 ps on the far side
    assert printed["start_error_ps"] == pytest.approx(400, rel=1e-4)
    assert printed["overshoot_pct"] == pytest.approx(100 * 363 / 400, rel=1e-4)
    assert printed["clk_in_duty_ps"] == pytest.approx(-3.0, abs=1e-3)
    assert "ripple_jitter_pp_ps" not in printed
    assert "did not lock" in run.stderr
    assert printed["ripple_vc_start"] == pytest.approx(0.97, abs=1e-9)


def test_loop_cli_stopped_line_is_not_locked(tmp_path, root):
    errors = settling_errors(300)
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, errors, stop_at=150)
    run, printed = run_cli("lock_t", tmp_path, root, end)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 0
    for name in ("lock_cycles", "static_error_ps", "power_mw", "spacing_error_ps"):
        assert name not in printed


def test_loop_cli_phases_that_stop_in_lock_fail(tmp_path, capsys):
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(200), phases_until=300e-9)
    assert loop.main(["lock_t", str(tmp_path)] + stops("lock_t", end)) != 0
    assert "ph0 stops" in capsys.readouterr().err


def test_loop_cli_short_record_fails(tmp_path, root):
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(200))
    run, printed = run_cli("lock_t", tmp_path, root, end + 10e-9)
    assert run.returncode != 0
    assert printed == {}
    assert "before the stop time" in run.stderr


def test_loop_cli_harmonic_sample_changes_in_lock_fails(tmp_path, capsys):
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(200), harm_drop=300e-9)
    assert loop.main(["lock_t", str(tmp_path)] + stops("lock_t", end)) != 0
    assert "level changes" in capsys.readouterr().err


def test_loop_cli_needs_ripple_run(tmp_path, capsys):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    assert loop.main(["loop", str(tmp_path)] + stops("loop", end, 70e-9)) != 0
    assert "loop_ripple.txt" in capsys.readouterr().err


def test_loop_cli_ripple_phase_that_stops_fails(tmp_path, capsys):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE)
    path = tmp_path / "loop_ripple.txt"
    rows = path.read_text().splitlines()
    # ph4 held low over the last fifth of the record
    column = rows[0].split().index("v(ph4)")
    for index in range(len(rows) * 4 // 5, len(rows)):
        fields = rows[index].split()
        fields[column] = "0"
        rows[index] = " ".join(fields)
    path.write_text("\n".join(rows) + "\n")
    assert loop.main(["loop", str(tmp_path)] + stops("loop", end, ripple_end)) != 0
    assert "ph4 stops" in capsys.readouterr().err


@pytest.mark.parametrize("vc_name", ["vc", "v(vc)", "v(xdll.vc)"])
def test_loop_cli_ripple_vc_names(tmp_path, root, vc_name):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE, vc=1.23, vc_name=vc_name)
    run, printed = run_cli("loop", tmp_path, root, end, ripple_end)
    assert run.returncode == 0, run.stderr
    assert printed["ripple_vc_start"] == pytest.approx(1.23, abs=1e-9)


@pytest.mark.parametrize("vc_name", ["v(xdll.vcx)", None])
def test_loop_cli_ripple_without_one_vc_fails(tmp_path, capsys, vc_name):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    path = tmp_path / "loop_ripple.txt"
    ripple_end = write_ripple(path, 1.25e-9, RIPPLE)
    if vc_name is None:
        # both names at once
        rows = path.read_text().splitlines()
        rows = [row + (" vc" if index == 0 else " 1.0") for index, row in enumerate(rows)]
        path.write_text("\n".join(rows) + "\n")
    else:
        path.write_text(path.read_text().replace("v(xdll.vc)", vc_name, 1))
    assert loop.main(["loop", str(tmp_path)] + stops("loop", end, ripple_end)) != 0
    assert "xdll.vc" in capsys.readouterr().err


def test_loop_cli_short_ripple_run_fails(tmp_path, capsys):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE)
    assert loop.main(["loop", str(tmp_path)] + stops("loop", end, ripple_end + 5e-9)) != 0
    assert "ripple run ends" in capsys.readouterr().err


def test_loop_cli_garbled_ripple_fails(tmp_path, capsys):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE)
    path = tmp_path / "loop_ripple.txt"
    rows = path.read_text().splitlines()
    rows[50] = rows[50].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    assert loop.main(["loop", str(tmp_path)] + stops("loop", end, ripple_end)) != 0
    assert "loop_ripple.txt" in capsys.readouterr().err


@pytest.mark.parametrize("stop", ["400", "400n", "0.4u", "4e-7", "4e-7s"])
def test_stop_time_in_spice_units(stop):
    expected = 400.0 if stop == "400" else 400e-9
    assert loop.spice_time(stop) == pytest.approx(expected)


@pytest.mark.parametrize(
    "arguments",
    [
        ["loop"],
        ["loop", "--stop", "400x", "--ripple-stop", "70n"],
        ["loop", "--stop", "-4n", "--ripple-stop", "70n"],
        ["loop", "--stop", "400n"],
        ["lock_t", "--stop", "480n", "--ripple-stop", "70n"],
    ],
)
def test_loop_cli_needs_the_right_stop_times(tmp_path, arguments):
    with pytest.raises(SystemExit) as exit_info:
        loop.main(arguments[:1] + [str(tmp_path)] + arguments[1:])
    assert exit_info.value.code != 0


def test_loop_cli_missing_file_fails(tmp_path, capsys):
    assert loop.main(["loop", str(tmp_path), "--stop", "400n", "--ripple-stop", "70n"]) != 0
    assert "loop.txt" in capsys.readouterr().err


def test_loop_cli_missing_vector_fails(tmp_path, capsys):
    path = tmp_path / "lock_t.txt"
    _, end = write_loop(path, 2e-9, 1, settling_errors(130))
    path.write_text(path.read_text().replace("i(vsup)", "i(vpump)", 1))
    assert loop.main(["lock_t", str(tmp_path)] + stops("lock_t", end)) != 0
    assert "vsup#branch" in capsys.readouterr().err


def test_loop_cli_without_comparisons_fails(tmp_path, capsys):
    _, end = write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(130), pulses=False)
    assert loop.main(["lock_t", str(tmp_path)] + stops("lock_t", end)) != 0
    assert "no comparison" in capsys.readouterr().err


def test_loop_cli_ripple_from_drops_restart(tmp_path, root):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE)
    path = tmp_path / "loop_ripple.txt"
    run, printed = run_cli("loop", tmp_path, root, end, ripple_end)
    assert printed["ripple_jitter_pp_ps"] == pytest.approx(14.0, rel=1e-4)

    # a restart that disturbs the first 12 edges by 30 ps is judged unless it is cut off
    data = np.loadtxt(path, skiprows=1)
    names = path.read_text().splitlines()[0].split()
    t = data[:, 0]
    for k in range(10):
        rises = 0.3e-9 + np.arange(53) * 1.25e-9 + k * 1.25e-10
        rises[:5] += 200 * PS
        rises[5:12] += 30 * PS
        rises[5:] += RIPPLE.get(k, 0.0) * np.resize([1.0, -1.0, -1.0, 1.0], 48)
        data[:, names.index(f"v(ph{k})")] = edge_wave(t, rises, rises + 0.625e-9, 0.0, VDD)
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")
    run, printed = run_cli("loop", tmp_path, root, end, ripple_end)
    assert printed["ripple_jitter_pp_ps"] > 30
    arguments = [sys.executable, "-B", "-m", "quorum_taps.loop", "loop", str(tmp_path)]
    arguments += stops("loop", end, ripple_end) + ["--ripple-from", "16n"]
    cut = subprocess.run(arguments, cwd=root, capture_output=True, text=True, timeout=60)
    assert cut.returncode == 0, cut.stderr
    figures = dict(line.split(" = ") for line in cut.stdout.splitlines())
    assert float(figures["ripple_jitter_pp_ps"]) == pytest.approx(14.0, rel=1e-4)


def test_loop_cli_ripple_window_under_one_period_fails(tmp_path, capsys):
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, settling_errors(200))
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE)
    arguments = ["loop", str(tmp_path)] + stops("loop", end, ripple_end) + ["--ripple-from", f"{ripple_end - 10e-9:.9e}"]
    assert loop.main(arguments) != 0
    assert "under one ripple period" in capsys.readouterr().err


def test_loop_cli_judges_lock_up_to_stop(tmp_path, root):
    settled = np.flatnonzero(np.abs(settling_errors(400)) > 25 * PS)[-1] + 1
    count = settled + 120
    # the ripple window after the stop time may carry any error without undoing the lock
    errors = np.concatenate([settling_errors(count), np.full(30, 300 * PS)])
    _, end = write_loop(tmp_path / "loop.txt", 1.25e-9, 2, errors)
    ripple_end = write_ripple(tmp_path / "loop_ripple.txt", 1.25e-9, RIPPLE)
    stop = (count + 1) * 2.5e-9
    run = subprocess.run(
        [sys.executable, "-B", "-m", "quorum_taps.loop", "loop", str(tmp_path), "--stop", f"{stop:.9e}",
         "--ripple-stop", f"{ripple_end:.9e}"],
        cwd=root, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert int(printed["locked"]) == 1
    assert int(printed["comparisons"]) == count

    whole = subprocess.run(
        [sys.executable, "-B", "-m", "quorum_taps.loop", "loop", str(tmp_path), "--stop", f"{end:.9e}",
         "--ripple-stop", f"{ripple_end:.9e}"],
        cwd=root, capture_output=True, text=True, timeout=60,
    )
    assert whole.returncode == 0, whole.stderr
    assert "locked = 0" in whole.stdout
