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


def write_loop(path, period, band_cycles, errors, flag_at=None, current_name="i(vsup)", pulses=True):
    compare = band_cycles * period
    count = errors.size
    step = period / 100
    t = np.arange(0, (count + 2) * compare, step)

    def high(rises, falls):
        return edge_wave(t, rises, falls, 0.0, VDD)

    # detector inputs, led by a masked reference edge
    ref = (np.arange(count + 1) + 0.5) * compare
    fed = ref[1:] + errors
    columns = {"time": t}
    columns["v(ref)"] = high(ref, ref + compare / 2)
    columns["fed"] = high(fed, fed + compare / 2)

    # detector pulses and window flags
    ref = ref[1:]
    late = errors >= 0
    up_rise = ref + 50 * PS
    up_fall = np.where(late, fed, ref) + 150 * PS
    dn_rise = fed + 50 * PS
    dn_fall = np.where(late, fed, ref) + 150 * PS
    if pulses:
        columns["up"] = high(up_rise, up_fall)
        columns["dn"] = high(dn_rise, dn_fall)
    else:
        columns["up"] = columns["dn"] = np.zeros_like(t)
    wide = np.abs(errors) > 60 * PS
    if flag_at is not None:
        wide[flag_at] = True
    up_flags = ref[wide & late]
    dn_flags = ref[wide & ~late]
    columns["up_wide"] = high(up_flags + 200 * PS, up_flags + 400 * PS) if up_flags.size else 0 * t
    columns["dn_wide"] = high(dn_flags + 200 * PS, dn_flags + 400 * PS) if dn_flags.size else 0 * t

    columns["v(vc)"] = 1.0 + 0.8 * np.exp(-t / 40e-9)
    columns["vdd"] = np.full_like(t, VDD)
    columns[current_name] = -(2e-3 + 5e-3 * np.sin(2 * np.pi * t / period))

    # ten phases, a few of them skewed
    cycles = np.arange(int(t[-1] / period) - 1) * period + 0.3e-9
    for k in range(10):
        rises = cycles + k * period / 10 + OFFSETS.get(k, 0.0)
        columns[f"v(ph{k})"] = high(rises, rises + period / 2)
    write_wrdata(path, columns)
    return fed


def run_cli(bench, folder, root):
    run = subprocess.run(
        [sys.executable, "-m", "quorum_taps.loop", bench, str(folder)],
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


@pytest.mark.parametrize(
    "bench, period, band_cycles", [("lock_t", 2e-9, 1), ("loop", 1.25e-9, 2)]
)
def test_loop_cli_locks(tmp_path, root, bench, period, band_cycles):
    settled = np.flatnonzero(np.abs(settling_errors(400)) > 25 * PS)[-1] + 1
    flag_at = settled + 5
    lock = flag_at + 1
    errors = settling_errors(lock + 120)
    fed = write_loop(tmp_path / f"{bench}.txt", period, band_cycles, errors, flag_at)

    run, printed = run_cli(bench, tmp_path, root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 1
    assert printed["lock_cycles"] == lock * band_cycles
    assert printed["static_error_ps"] == pytest.approx(abs(errors[lock:].mean()) / PS, rel=1e-4)
    assert printed["vc_lock"] == pytest.approx(mean_vc(fed[lock], fed[-1]), rel=1e-5)
    assert printed["power_mw"] == pytest.approx(3.6, rel=1e-5)
    assert printed["spacing_error_ps"] == pytest.approx(5.0, rel=1e-4)
    assert printed["compare_period_ps"] == pytest.approx(band_cycles * period / PS, rel=1e-6)
    assert printed["input_mhz"] == pytest.approx(1e-6 / period, rel=1e-6)
    assert printed["comparisons"] == errors.size
    assert "final_error_ps" not in printed

    table = (tmp_path / f"{bench}_errors.csv").read_text().splitlines()
    assert table[0] == "time_ns,error_ps"
    assert len(table) == 1 + errors.size
    assert float(table[1].split(",")[1]) == pytest.approx(errors[0] / PS, abs=1e-3)


def test_loop_cli_reports_no_lock(tmp_path, root):
    errors = ringing_errors(150)
    write_loop(tmp_path / "loop.txt", 2e-9, 1, errors, current_name="vsup#branch")
    run, printed = run_cli("loop", tmp_path, root)
    assert run.returncode == 0, run.stderr
    assert printed["locked"] == 0
    assert printed["final_error_ps"] == pytest.approx(np.abs(errors[-20:]).max() / PS, rel=1e-4)
    for name in ("lock_cycles", "static_error_ps", "vc_lock", "power_mw", "spacing_error_ps"):
        assert name not in printed


def test_loop_cli_missing_file_fails(tmp_path, capsys):
    assert loop.main(["loop", str(tmp_path)]) != 0
    assert "loop.txt" in capsys.readouterr().err


def test_loop_cli_missing_vector_fails(tmp_path, capsys):
    path = tmp_path / "lock_t.txt"
    write_loop(path, 2e-9, 1, settling_errors(130))
    path.write_text(path.read_text().replace("i(vsup)", "i(vpump)", 1))
    assert loop.main(["lock_t", str(tmp_path)]) != 0
    assert "vsup#branch" in capsys.readouterr().err


def test_loop_cli_without_comparisons_fails(tmp_path, capsys):
    write_loop(tmp_path / "lock_t.txt", 2e-9, 1, settling_errors(130), pulses=False)
    assert loop.main(["lock_t", str(tmp_path)]) != 0
    assert "no comparison" in capsys.readouterr().err
