import math
from dataclasses import replace

import numpy as np
import pytest
from conftest import write_wrdata

from quorum_taps import blocks
from quorum_taps.agree import CODE_COUNTS, control_code, edge_code, edge_plan, run_time, step_response, worst
from quorum_taps.measure import MeasurementError
from quorum_taps.model import (
    LoopParameters,
    ModelError,
    PhaseLoop,
    acquire,
    bandwidth_ratio,
    delay,
    design_parameters,
    gain_at_overshoot,
    line_gain,
    lock_vc,
    loop_gain,
    overshoot_pct,
    sampled_response,
    scaled_pump,
    settle_time,
)
from quorum_taps.waveform import WaveformError


CODE_SCALE = np.array([1.5, 1.2, 1.0, 0.8])


def linear_parameters(gain_2t=0.05, lag=0.2e-9, **changes):
    """A line whose code-2 delay falls 100 ps a volt from 700 ps, the other codes scaled from it,
    and a pump sized for a chosen G at code 2."""
    vc = np.round(np.arange(0.3, 1.8001, 0.1), 2)
    delay_2t = 700e-12 - 100e-12 * (vc - 0.3)
    current = 40e-6
    c_loop = current * 5 * 100e-12 / gain_2t
    values = dict(
        corner="tt",
        vdd=1.8,
        vc=vc,
        delay_t=0.7 * np.outer(CODE_SCALE, delay_2t),
        delay_2t=np.outer(CODE_SCALE, delay_2t),
        i_up_t=np.full(vc.size, current / 2),
        i_dn_t=np.full(vc.size, current / 2),
        i_up_2t=np.full(vc.size, current),
        i_dn_2t=np.full(vc.size, current),
        c_loop=c_loop,
        reset_pulse=120e-12,
        leak=0.0,
        lag_t=lag,
        lag_2t=lag,
        window_up=60e-12,
        window_dn=60e-12,
        stop_t=None,
        stop_2t=0.88,
    )
    values.update(changes)
    return LoopParameters(**values)


# sampled loop

def test_half_gain_halves_the_error():
    errors = sampled_response(0.5, 0.0, 2.5e-9, 400e-12, 6)
    assert errors == pytest.approx(400e-12 * 0.5 ** np.arange(6), rel=1e-12)


def test_bandwidth_of_the_design_bounds():
    # G = 0.27 at f and 0.46 at f/2 both sit at a twentieth of the input frequency
    assert bandwidth_ratio(0.27, 1.0) == pytest.approx(0.0505, abs=5e-4)
    assert bandwidth_ratio(0.46, 0.5) == pytest.approx(0.0505, abs=5e-4)
    assert bandwidth_ratio(0.01, 1.0) == pytest.approx(0.01 / (2 * math.pi), rel=0.01)


def test_bandwidth_rejects_an_unstable_gain():
    with pytest.raises(ModelError):
        bandwidth_ratio(1.5, 1.0)


def test_lag_response_matches_its_state_equations():
    gain, period, lag = 0.1, 2.5e-9, 20e-9
    a = math.exp(-period / lag)
    matrix = np.array([[1 - (1 - a) * gain, 1 - a], [-a * gain, a]])
    state = np.array([1.0, 0.0])
    expected = []
    for _ in range(60):
        expected.append(state[0])
        state = matrix @ state
    assert sampled_response(gain, lag, period, 1.0, 60) == pytest.approx(expected, abs=1e-12)


def test_lag_makes_overshoot_and_none_without_it():
    assert overshoot_pct(sampled_response(0.1, 0.0, 2.5e-9, -1.0, 200)) == 0
    with_lag = overshoot_pct(sampled_response(0.1, 20e-9, 2.5e-9, -1.0, 200))
    assert 10 < with_lag < 60


def test_overshoot_of_a_known_record():
    assert overshoot_pct([-500e-12, -100e-12, 90e-12, 10e-12]) == pytest.approx(18.0)
    assert overshoot_pct([500e-12, 100e-12, -90e-12, -10e-12]) == pytest.approx(18.0)


def test_settle_time_needs_the_error_to_stay_inside():
    times = np.arange(6) * 1e-9
    errors = [-300e-12, -100e-12, -30e-12, -20e-12, 10e-12, 5e-12]
    assert settle_time(times, errors) == pytest.approx(3e-9)
    assert settle_time(times, [-300e-12, -10e-12, 5e-12, 2e-12, 1e-12, 40e-12]) is None


# worst of several figures

def test_worst_in_both_orders():
    assert worst([120.0, 310.0]) == 310.0
    assert worst([310.0, 120.0]) == 310.0


def test_worst_with_a_missing_figure_is_missing():
    assert worst([120.0, None]) is None
    assert worst([None, 120.0]) is None
    assert worst([]) is None


# lock point and gain

def test_lock_vc_on_a_linear_line():
    parameters = linear_parameters()
    # 2T at 800 MHz needs 500 ps a cell, which this line reaches only at 2.3 V
    assert lock_vc(parameters, 800e6, True) is None
    assert lock_vc(parameters, 2 / (5 * 600e-12), True) == pytest.approx(1.3, abs=1e-9)
    short = lock_vc(parameters, 2 / (5 * 600e-12), True, offset=-100e-12)
    assert short == pytest.approx(1.5, abs=1e-9)


def test_loop_gain_of_the_linear_line():
    parameters = linear_parameters(gain_2t=0.05)
    assert loop_gain(parameters, 2 / (5 * 600e-12), True) == pytest.approx(0.05, rel=1e-6)


# range code

@pytest.mark.parametrize("code", range(4))
def test_each_code_reads_its_own_curve(code):
    parameters = linear_parameters()
    scale = CODE_SCALE[code]
    assert delay(parameters, 0.8, True, code) == pytest.approx(scale * 650e-12, rel=1e-9)
    assert delay(parameters, 0.8, False, code) == pytest.approx(0.7 * scale * 650e-12, rel=1e-9)
    assert line_gain(parameters, 0.8, True, code) == pytest.approx(5 * scale * 100e-12, rel=1e-6)


def test_lock_vc_and_gain_follow_the_code():
    parameters = linear_parameters(gain_2t=0.05)
    # 540 ps a cell is 675 ps on the code-2 scale for code 3, so 0.55 V; code 2 would need 1.9 V
    fin = 2 / (5 * 540e-12)
    assert lock_vc(parameters, fin, True, 3) == pytest.approx(0.55, abs=1e-9)
    assert lock_vc(parameters, fin, True, 2) is None
    assert loop_gain(parameters, fin, True, 3) == pytest.approx(0.05 * 0.8, rel=1e-6)


@pytest.mark.parametrize("code", [-1, 4, 2.0, True, None])
def test_code_out_of_range_fails(code):
    parameters = linear_parameters()
    with pytest.raises(ModelError):
        delay(parameters, 0.8, True, code)
    with pytest.raises(ModelError):
        PhaseLoop(parameters, 500e6, code)


def test_unmeasured_code_is_allowed_but_cannot_be_used():
    parameters = linear_parameters()
    table = parameters.delay_2t.copy()
    table[0] = np.nan
    thin = linear_parameters(delay_2t=table)
    assert delay(thin, 0.8, True, 2) == pytest.approx(650e-12)
    with pytest.raises(ModelError):
        delay(thin, 0.8, True, 0)
    t_only = linear_parameters(delay_2t=np.full(table.shape, np.nan))
    assert delay(t_only, 0.8, False, 2) == pytest.approx(0.7 * 650e-12)
    with pytest.raises(ModelError):
        empty = np.full(table.shape, np.nan)
        linear_parameters(delay_t=empty, delay_2t=empty)


def test_loop_follows_a_code_change_through_the_lag():
    lag = 10e-9
    parameters = linear_parameters(lag=lag)
    loop = PhaseLoop(parameters, 500e6)
    loop.band = True
    loop.preset = True
    loop.advance(30e-9)
    d2 = delay(parameters, 1.8, True, 2)
    d0 = delay(parameters, 1.8, True, 0)
    assert loop.cell_delay() == pytest.approx(d2, rel=1e-9)

    loop.code = 0
    loop.advance(30e-9 + 1e-12)
    assert loop.cell_delay() == pytest.approx(d2, rel=1e-3)
    loop.advance(30e-9 + lag)
    assert loop.cell_delay() == pytest.approx(d2 + (d0 - d2) * (1 - math.exp(-1)), rel=1e-6)
    loop.advance(30e-9 + 20 * lag)
    assert loop.cell_delay() == pytest.approx(d0, rel=1e-6)

    # and back the other way
    loop.code = 3
    loop.advance(30e-9 + 21 * lag)
    d3 = delay(parameters, 1.8, True, 3)
    assert loop.cell_delay() == pytest.approx(d3 + (d0 - d3) * math.exp(-1), rel=1e-6)


def test_loop_with_a_bad_code_fails():
    loop = PhaseLoop(linear_parameters(), 500e6)
    loop.code = 5
    with pytest.raises(ModelError):
        loop.advance(10e-9)


@pytest.mark.parametrize("band", [False, True])
def test_control_code_from_the_count(band):
    # each code from its first count on, and the code below it one count earlier
    firsts = CODE_COUNTS[band]
    for code, first in enumerate(firsts):
        if first is None or (code and firsts[code - 1] == first):
            continue
        highest = max(k for k, value in enumerate(firsts) if value == first)
        at = (first + 0.5) / 0.32 * 1e6
        assert control_code(at, band) == highest
        if first > 0:
            below = (first - 0.5) / 0.32 * 1e6
            assert control_code(below, band) == max(k for k, value in enumerate(firsts) if value is not None and value <= first - 1)


def test_control_code_in_both_orders_of_the_bands():
    assert control_code(800e6, True) == max(k for k, v in enumerate(CODE_COUNTS[True]) if v is not None and v <= 256)
    assert control_code(400e6, False) == max(k for k, v in enumerate(CODE_COUNTS[False]) if v is not None and v <= 128)


def test_edge_falls_back_to_the_neighbouring_code():
    parameters = linear_parameters()
    # picked code reaches: T 400 MHz wants 500 ps (code 1, 462 to 588 ps), 2T 800 MHz wants
    # 500 ps (code 3, 440 to 560 ps)
    assert edge_code(parameters, 400e6, False) == 1
    assert edge_code(parameters, 800e6, True) == 3
    # 2T 546 MHz wants 733 ps, too short for code 0 (825 ps at least): one code up
    assert edge_code(parameters, 546e6, True) == 1
    # a code-1 row as fast as code 3 cannot make 500 ps: one code down
    table = parameters.delay_t.copy()
    table[0], table[1] = table[1].copy(), table[3].copy()
    assert edge_code(linear_parameters(delay_t=table), 400e6, False) == 0
    # T 800 MHz wants 250 ps, beyond code 3 (308 ps at least)
    assert edge_code(parameters, 800e6, False) is None


def test_bench_measures_the_codes_picked_at_the_band_edges():
    # 400 and 574 MHz in the T band, 546 and 800 MHz in the 2T band, and 574 MHz in the 2T band
    expected = {
        0: {control_code(400e6, False), control_code(574e6, False)},
        1: {control_code(546e6, True), control_code(800e6, True), control_code(574e6, True)},
    }
    assert edge_plan() == expected
    assert len(expected[0]) == 2


def test_search_measures_a_code_when_it_reaches_it():
    full = linear_parameters()
    table = full.delay_2t.copy()
    table[1] = np.nan
    thin = linear_parameters(delay_2t=table)
    with pytest.raises(ModelError):
        edge_code(thin, 546e6, True)

    asked = []

    def fetch(band, code):
        asked.append((band, code))
        thin.delay_2t[code] = full.delay_2t[code]

    assert edge_code(thin, 546e6, True, fetch) == 1
    assert asked == [(1, 1)]
    assert edge_code(thin, 800e6, True, fetch) == 3
    assert asked == [(1, 1)]


def test_gain_cap_gives_the_overshoot_it_was_asked_for():
    parameters = linear_parameters(gain_2t=0.1, lag=20e-9)
    gain = loop_gain(parameters, 700e6, True)
    cap = gain_at_overshoot(parameters, 700e6, True, cycles=400)
    assert 0.05 < cap < gain
    _, errors, _ = acquire(scaled_pump(parameters, cap / gain), 700e6, True, cycles=400)
    assert overshoot_pct(errors) == pytest.approx(10.0, abs=0.5)
    # a shorter lag allows a larger G
    shorter = gain_at_overshoot(linear_parameters(gain_2t=0.1, lag=5e-9), 700e6, True, cycles=400)
    assert shorter > 2 * cap


def test_gain_cap_where_the_line_cannot_lock_is_missing():
    assert gain_at_overshoot(linear_parameters(), 800e6, False) is None


def test_scaled_pump_scales_every_current():
    parameters = linear_parameters()
    scaled = scaled_pump(parameters, 0.5)
    for name in ("i_up_t", "i_dn_t", "i_up_2t", "i_dn_2t"):
        assert getattr(scaled, name) == pytest.approx(0.5 * getattr(parameters, name))
    assert loop_gain(scaled, 700e6, True) == pytest.approx(0.5 * loop_gain(parameters, 700e6, True))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_typed_in_figures_cover_every_code(corner):
    parameters = design_parameters(corner)
    assert parameters.corner == corner
    assert parameters.delay_t.shape == (4, parameters.vc.size)
    assert parameters.vc[-1] == parameters.vdd
    for code in range(4):
        assert np.all(np.diff(parameters.delay_2t[code]) < 0)


def test_no_typed_in_figures_for_an_unknown_corner():
    with pytest.raises(ModelError):
        design_parameters("sf")


# edge-by-edge loop

@pytest.mark.parametrize("band, periods", [(False, 1), (True, 2)])
def test_first_comparison_pairs_the_right_edges(band, periods):
    parameters = linear_parameters()
    fin = 400e6
    times, errors, _ = acquire(parameters, fin, band, cycles=20)
    cell = np.interp(1.8, parameters.vc, (parameters.delay_2t if band else parameters.delay_t)[2])
    assert errors[0] == pytest.approx(5 * cell - periods / fin, abs=0.5e-12)


def test_loop_shrinks_the_error_by_one_minus_g():
    parameters = linear_parameters(gain_2t=0.05)
    fin = 2 / (5 * 600e-12)
    times, errors, trace = acquire(parameters, fin, True, cycles=200)
    ratios = errors[11:30] / errors[10:29]
    assert errors[0] < 0
    assert np.median(ratios) == pytest.approx(0.95, abs=0.01)
    assert trace[-1] == pytest.approx(1.3, abs=0.01)


def test_lost_pairing_holds_the_error_one_period_off():
    parameters = linear_parameters(gain_2t=0.05)
    fin = 2 / (5 * 600e-12)
    loop = PhaseLoop(parameters, fin)
    loop.band = True
    loop.preset = True
    loop.advance(20e-9)
    loop.preset = False
    loop.run = True
    loop.advance(25e-9)
    loop.clk_en = True
    loop.advance(1.5e-6)
    assert abs(loop.error_s) < 5e-12 and loop.harm
    loop.drop_feedback_edge()
    loop.advance(4e-6)
    # the line cannot reach one period, so VC sits at VDD and the error at 5 d(VDD) - T
    assert loop.vc == pytest.approx(1.8, abs=1e-3)
    assert loop.error_s == pytest.approx(5 * 550e-12 - 1 / fin, abs=2e-12)
    assert loop.up_wide and not loop.dn_wide


def test_stopped_reference_leaves_dn_wide():
    parameters = linear_parameters()
    loop = PhaseLoop(parameters, 600e6)
    loop.run = True
    loop.clk_en = True
    loop.advance(200e-9)
    loop.set_frequency(0)
    loop.advance(300e-9)
    assert loop.dn_wide and not loop.up_wide


def test_prescaler_divides_by_eight():
    loop = PhaseLoop(linear_parameters(), 500e6)
    loop.advance(1e-6)
    assert np.diff(loop.prescaled_edges(0, 1e-6)) == pytest.approx(16e-9)


# parameters and block figures

def test_missing_delay_figure_fails():
    parameters = linear_parameters()
    table = parameters.delay_t.copy()
    table[1, 4] = np.nan
    with pytest.raises(ModelError):
        linear_parameters(delay_t=table)


def test_short_curve_fails():
    with pytest.raises(ModelError):
        linear_parameters(delay_2t=np.full((4, 5), 500e-12))


@pytest.mark.parametrize("shape", [(16,), (3, 16), (5, 16), (16, 4)])
def test_delay_table_of_the_wrong_shape_fails(shape):
    with pytest.raises(ModelError):
        linear_parameters(delay_t=np.full(shape, 500e-12))


def test_negative_pump_current_fails():
    with pytest.raises(ModelError):
        linear_parameters(i_dn_t=np.full(16, -20e-6))


def test_missing_capacitor_fails():
    with pytest.raises(ModelError):
        linear_parameters(c_loop=float("nan"))


def test_block_log_is_read(cases):
    grid = np.array([0.3, 0.4, 0.5])
    table, pulse, cap = blocks.parse_blocks((cases / "model_blocks_good.log").read_text(), grid)
    assert table[0][:, 0] == pytest.approx([20.05e-6, 20.04e-6, 20.03e-6])
    assert table[1][:, 1] == pytest.approx([39.80e-6, 39.84e-6, 39.86e-6])
    assert pulse == pytest.approx(112e-12)
    assert cap == pytest.approx(0.52e-12)


@pytest.mark.parametrize(
    "name", ["model_blocks_missing.log", "model_blocks_garbled.log", "model_blocks_no_pulse.log"]
)
def test_bad_block_log_fails(cases, name):
    with pytest.raises(MeasurementError):
        blocks.parse_blocks((cases / name).read_text(), np.array([0.3, 0.4, 0.5]))


def test_line_record_without_a_tap_fails(cases):
    with pytest.raises(WaveformError):
        blocks.line_delays(cases / "model_line_no_c5.txt")


def synthetic_line(path, cell, period=2.5e-9, count=12):
    t = np.linspace(0, count * period, count * 200 + 1)
    columns = {"time": t}
    for k in range(6):
        shift = 1e-9 + k * cell
        wave = np.sin(2 * np.pi * (t - shift) / period)
        columns[f"c{k}p"] = wave
        columns[f"c{k}n"] = -wave
    write_wrdata(path, columns)


def test_line_delay_of_a_known_record(tmp_path):
    path = tmp_path / "line.txt"
    synthetic_line(path, 600e-12)
    times, delays = blocks.line_delays(path)
    assert delays == pytest.approx(600e-12, abs=0.2e-12)


def test_settled_delay_of_a_known_settling():
    times = np.arange(1.25e-9, 35e-9, 2.5e-9)
    delays = 480e-12 - 30e-12 * np.exp(-times / 13e-9)
    final, amplitude, tau, rms = blocks.settled_delay(times, delays)
    assert final == pytest.approx(480e-12, abs=0.1e-12)
    assert tau == pytest.approx(13e-9, rel=0.01)
    # the amplitude is counted from the fill time
    assert amplitude == pytest.approx(30e-12 * np.exp(-blocks.FILL_TIME / 13e-9), rel=0.02)


def test_settling_far_from_its_end_fails():
    times = np.arange(1.25e-9, 35e-9, 2.5e-9)
    with pytest.raises(MeasurementError):
        blocks.settled_delay(times, 480e-12 - 200e-12 * np.exp(-times / 100e-9))


def test_settling_of_noise_fails():
    rng = np.random.default_rng(7)
    times = np.arange(1.25e-9, 35e-9, 2.5e-9)
    with pytest.raises(MeasurementError):
        blocks.settled_delay(times, 500e-12 + 20e-12 * rng.standard_normal(times.size))


@pytest.mark.parametrize("rise", [+40e-12, -40e-12])
def test_lag_of_a_known_step(rise):
    times = np.arange(1.25e-9, 160e-9, 2.5e-9)
    step = 40e-9
    delays = np.where(times < step, 450e-12, 450e-12 + rise * (1 - np.exp(-(times - step) / 12e-9)))
    lag, rms = blocks.fit_lag(times, delays, step, 450e-12, 450e-12 + rise)
    assert lag == pytest.approx(12e-9, rel=0.02)
    assert rms < 0.1e-12


def test_lag_takes_off_the_settling_left_before_the_step():
    times = np.arange(1.25e-9, 160e-9, 2.5e-9)
    step = 40e-9

    def left(t):
        return -60e-12 * np.exp(-(t - blocks.FILL_TIME) / 15e-9)

    response = 450e-12 + 40e-12 * (1 - np.exp(-np.clip(times - step, 0, None) / 20e-9))
    lag, _ = blocks.fit_lag(times, response + left(times), step, 450e-12, 490e-12, left)
    assert lag == pytest.approx(20e-9, rel=0.02)
    # without the settling taken off the fit comes out longer
    plain, _ = blocks.fit_lag(times, response + left(times), step, 450e-12, 490e-12)
    assert plain > 21e-9


def test_lag_without_a_step_fails():
    times = np.arange(1.25e-9, 160e-9, 2.5e-9)
    with pytest.raises(MeasurementError):
        blocks.fit_lag(times, np.full(times.size, 450e-12), 40e-9, 450e-12, 452e-12)


def test_lag_too_long_for_the_record_fails():
    times = np.arange(1.25e-9, 90e-9, 2.5e-9)
    step = 40e-9
    delays = np.where(times < step, 450e-12, 450e-12 + 40e-12 * (1 - np.exp(-(times - step) / 60e-9)))
    with pytest.raises(MeasurementError):
        blocks.fit_lag(times, delays, step, 450e-12, 490e-12)


def test_white_noise_charge_in_a_window():
    f = np.logspace(3, 13, 4000)
    density = np.full(f.size, 1e-22)
    window = 300e-12
    charge = blocks.integrated_charge(f, density, window, 1e3)
    assert charge == pytest.approx(1e-22 * window / 2, rel=0.02)


def test_largest_leak_in_both_orders_and_inside_the_range():
    grid = np.array([0.3, 0.8, 1.4, 1.8])
    assert blocks.largest_leak(grid, [-3e-12, 1e-12, 2e-12, 500e-12], 1.8) == -3e-12
    assert blocks.largest_leak(grid, [2e-12, 1e-12, -3e-12, 500e-12], 1.8) == -3e-12


def test_vc_grid_ends_on_the_supply():
    assert blocks.vc_grid(1.8)[[0, -1]] == pytest.approx([0.3, 1.8])
    assert blocks.vc_grid(1.71)[-2:] == pytest.approx([1.6, 1.71])


# flag windows from the detector record

def detector_record(up_window, dn_window, leads=blocks.WINDOW_LEADS, period=2.5e-9):
    """Up and dn pulses of comparisons at each lead, reference ahead then feedback ahead, with
    each flag set after a comparison whose lead passes its window."""
    t = np.arange(0, (2 * len(leads) + 2) * period, 0.25e-12)
    up, dn, up_wide, dn_wide = (np.zeros(t.size) for _ in range(4))
    k = 1
    for sign in (1, -1):
        for lead in leads:
            base = k * period
            ref, fed = (base, base + lead) if sign > 0 else (base + lead, base)
            later = max(ref, fed)
            up[(t >= ref) & (t < later + 120e-12)] = 1.8
            dn[(t >= fed) & (t < later + 120e-12)] = 1.8
            after = (t >= later + 0.3e-9) & (t < base + period)
            up_wide[after] = 1.8 if sign > 0 and lead > up_window else 0.0
            dn_wide[after] = 1.8 if sign < 0 and lead > dn_window else 0.0
            k += 1
    return {"time": t, "up": up, "dn": dn, "up_wide": up_wide, "dn_wide": dn_wide}


def test_flag_windows_of_a_known_record():
    # leads 20, 27, ... 97 ps: 53 ps lies between 48 and 55, 66 ps between 62 and 69
    up, dn = blocks.flag_window(detector_record(53e-12, 66e-12))
    assert up == pytest.approx(51.5e-12)
    assert dn == pytest.approx(65.5e-12)
    up, dn = blocks.flag_window(detector_record(66e-12, 53e-12))
    assert up == pytest.approx(65.5e-12)
    assert dn == pytest.approx(51.5e-12)


def test_flag_that_never_sets_fails():
    with pytest.raises(MeasurementError):
        blocks.flag_window(detector_record(200e-12, 60e-12))


def test_flag_set_below_a_clear_lead_fails():
    record = detector_record(53e-12, 66e-12)
    # the up flag set after the 20 ps comparison as well
    first = (record["time"] > 2.5e-9 + 0.3e-9) & (record["time"] < 5e-9)
    record["up_wide"][first] = 1.8
    with pytest.raises(MeasurementError):
        blocks.flag_window(record)


def test_detector_record_without_pulses_fails():
    record = detector_record(53e-12, 66e-12)
    record["dn"][:] = 0.0
    with pytest.raises(MeasurementError):
        blocks.flag_window(record)


def test_detector_edges_lead_as_asked():
    ref, fed, stop = blocks.detector_edges(2, [30e-12, 70e-12])

    def rises(text):
        values = text.replace("+", " ").split()
        return [float(values[k][:-1]) * 1e-12 for k in range(2, len(values), 8)]

    ref_rises, fed_rises = rises(ref), rises(fed)
    leads = np.array(fed_rises) - np.array(ref_rises)
    assert leads * 1e12 == pytest.approx([200, 200, 30, 70, -30, -70])
    assert stop == pytest.approx(2e-9 + 6 * blocks.COMPARE_PERIOD)


# switching and the curve search

def tap_record(swing, period=2.5e-9):
    t = np.arange(0, 10 * period, 10e-12)
    wave = swing / 2 * np.sign(np.sin(2 * np.pi * t / period))
    return {"time": t, "c5p": 0.9 + wave / 2, "c5n": 0.9 - wave / 2}


def test_switching_needs_a_full_differential_swing():
    assert blocks.switching(tap_record(1.8), 1.8, 2.5e-9)
    assert not blocks.switching(tap_record(1.2), 1.8, 2.5e-9)
    assert blocks.switching(tap_record(1.2), 1.1, 2.5e-9)


class FakeCurve(blocks.LineCurve):
    """The search on a line whose delay falls 100 ps a volt from 700 ps at 0.3 V (or follows
    curve), and which stops switching below stop_vc."""

    def __init__(self, stop_vc=0.0, grid=None, curve=None):
        self.grid = np.round(np.arange(0.3, 1.8001, 0.1), 2) if grid is None else grid
        self.points, self.settling, self.dead, self.failed = {}, {}, set(), set()
        self.flat = False
        self.stop_vc = stop_vc
        self.curve = curve or (lambda vc: 700e-12 - 100e-12 * (vc - 0.3))
        self.runs = []

    def point(self, index):
        self.runs.append(index)
        vc = self.grid[index]
        if vc < self.stop_vc:
            self.dead.add(index)
            return None
        self.points[index] = self.curve(vc)
        return self.points[index]


def test_search_brackets_the_target_with_neighbouring_points():
    curve = FakeCurve()
    # 625 ps is reached at 1.05 V
    assert curve.search([625e-12], 20e-12)
    vcs = sorted(curve.grid[k] for k in curve.points)
    assert 1.0 in vcs and 1.1 in vcs
    assert max(curve.points.values()) >= 645e-12
    assert len(curve.runs) <= blocks.MOST_POINTS
    assert not curve.ends_at_stop()


def test_search_takes_a_wider_bracket_when_allowed():
    curve = FakeCurve()
    assert curve.search([625e-12], 20e-12, span=2)
    measured = sorted(curve.points)
    pairs = [(a, b) for a, b in zip(measured, measured[1:]) if curve.points[a] >= 625e-12 >= curve.points[b]]
    assert len(pairs) == 1 and pairs[0][1] - pairs[0][0] <= 2
    wide = len(curve.runs)
    narrow = FakeCurve()
    narrow.search([625e-12], 20e-12)
    assert wide <= len(narrow.runs)


def test_search_reaches_a_target_far_down_the_grid():
    curve = FakeCurve()
    assert curve.search([685e-12], 10e-12)
    vcs = sorted(curve.grid[k] for k in curve.points)
    assert 0.4 in vcs and 0.5 in vcs
    assert curve.taken() <= blocks.MOST_POINTS


def test_search_stops_where_the_line_stops():
    curve = FakeCurve(stop_vc=0.75)
    assert curve.search([625e-12], 100e-12)
    assert curve.ends_at_stop()
    assert min(curve.grid[k] for k in curve.points) == pytest.approx(0.8)


def test_target_beyond_the_stop_is_not_reached():
    curve = FakeCurve(stop_vc=0.75)
    assert not curve.search([670e-12], 10e-12)


def test_target_shorter_than_the_top_is_not_reached():
    assert not FakeCurve().search([500e-12], 10e-12)


def test_margin_search_ends_where_the_curve_flattens():
    # 100 ps a volt down to 1.0 V, then 10 ps a volt below it
    def bent(vc):
        return 630e-12 - 100e-12 * (vc - 1.0) if vc >= 1.0 else 630e-12 + 10e-12 * (1.0 - vc)

    curve = FakeCurve(curve=bent)
    assert curve.search([625e-12], 60e-12)
    assert curve.flat
    # the margin is never reached, and one point past the bend ends the search
    assert max(curve.points.values()) < 685e-12
    assert len([k for k in curve.points if curve.grid[k] < 0.95]) == 1


def test_margin_search_on_a_straight_curve_is_not_flat():
    curve = FakeCurve()
    curve.search([625e-12], 20e-12)
    assert not curve.flat


def test_curve_row_is_missing_below_its_lowest_point():
    curve = FakeCurve()
    curve.search([625e-12], 20e-12)
    row = curve.row()
    lowest = min(curve.points)
    assert np.all(np.isnan(row[:lowest]))
    assert row[lowest:] == pytest.approx(700e-12 - 100e-12 * (curve.grid[lowest:] - 0.3))


# model below a measured curve, stopped lines, per-band figures

def cut_parameters(stopped=()):
    """The linear line with the 2T code-2 curve measured down to 0.9 V only."""
    base = linear_parameters(gain_2t=0.1, lag=5e-9)
    table = base.delay_2t.copy()
    table[:, :6] = np.nan
    return linear_parameters(gain_2t=0.1, lag=5e-9, delay_2t=table, stopped=stopped)


def test_model_below_a_cut_curve_fails():
    parameters = cut_parameters()
    loop = PhaseLoop(parameters, 600e6)
    loop.band = True
    loop.vc = loop.vc_line = 0.5
    with pytest.raises(ModelError):
        loop.cell_delay()
    assert loop.cell_delay(vc=1.0) == pytest.approx(630e-12)


def test_model_below_a_curve_that_ends_at_the_stop_drops_edges():
    parameters = cut_parameters(stopped=((1, 2),))
    loop = PhaseLoop(parameters, 600e6)
    loop.band = True
    loop.preset = True
    loop.advance(5e-9)
    loop.preset = False
    loop.vc = loop.vc_line = 0.5
    loop.freeze = True
    loop.run = True
    loop.clk_en = True
    loop.advance(40e-9)
    assert loop.dropped >= 20
    assert not loop._line


def test_model_holds_the_delay_below_a_flattened_curve():
    base = cut_parameters()
    parameters = replace(base, held=((1, 2),))
    loop = PhaseLoop(parameters, 600e6)
    loop.band = True
    assert loop.cell_delay(vc=0.5) == pytest.approx(loop.cell_delay(vc=0.9))
    assert not loop.stopped


def test_model_holds_the_delay_below_a_full_table():
    parameters = linear_parameters()
    loop = PhaseLoop(parameters, 600e6)
    loop.band = True
    assert loop.cell_delay(vc=0.1) == pytest.approx(700e-12)


def test_each_flag_has_its_own_window():
    parameters = linear_parameters(window_up=40e-12, window_dn=80e-12)
    loop = PhaseLoop(parameters, 500e6)
    loop._compare(50e-12, 0.0)
    assert loop.up_wide and not loop.dn_wide
    loop._compare(0.0, 50e-12)
    assert not loop.up_wide and not loop.dn_wide
    loop._compare(0.0, 90e-12)
    assert loop.dn_wide


def test_each_band_runs_through_its_own_lag():
    parameters = linear_parameters(lag_t=5e-9, lag_2t=20e-9)
    loop = PhaseLoop(parameters, 500e6)
    assert loop.lag() == 5e-9
    loop.band = True
    assert loop.lag() == 20e-9
    t_only = PhaseLoop(linear_parameters(lag_2t=None), 500e6)
    assert t_only.lag() == pytest.approx(0.2e-9)
    t_only.band = True
    with pytest.raises(ModelError):
        t_only.lag()


@pytest.mark.parametrize("name", ["window_up", "window_dn", "lag_t", "stop_2t"])
def test_zero_figure_fails(name):
    with pytest.raises(ModelError):
        linear_parameters(**{name: 0.0})


# model side of the agreement bench

@pytest.mark.parametrize("band", [False, True])
def test_step_response_starts_where_asked_and_shrinks_by_one_minus_g(band):
    parameters = linear_parameters(gain_2t=0.1, lag=0.2e-9)
    fin = 600e6 if band else 450e6
    start = lock_vc(parameters, fin, band, 2, -200e-12)
    times, errors = step_response(parameters, fin, band, 2, start, run_time(fin) + 400e-9)
    assert times[0] == 0.0
    assert errors[0] == pytest.approx(-200e-12, abs=3e-12)
    gain = loop_gain(parameters, fin, band, 2)
    assert errors[6] / errors[5] == pytest.approx(1 - gain, abs=0.02)
    assert abs(errors[-1]) < 5e-12


def test_step_response_settles_later_from_farther_off():
    parameters = linear_parameters(gain_2t=0.1, lag=0.2e-9)
    fin = 600e6
    near = lock_vc(parameters, fin, True, 2, -100e-12)
    far = lock_vc(parameters, fin, True, 2, -300e-12)
    stop = run_time(fin) + 400e-9
    t_near = settle_time(*step_response(parameters, fin, True, 2, near, stop))
    t_far = settle_time(*step_response(parameters, fin, True, 2, far, stop))
    assert t_far > t_near > 0


@pytest.mark.parametrize("band, fin", [(False, 450e6), (True, 600e6)])
def test_feedback_side_start_pairs_as_the_masked_start(band, fin):
    from quorum_taps.startup import StartupLoop

    parameters = linear_parameters(gain_2t=0.1)
    _, masked, _ = acquire(parameters, fin, band, cycles=300)
    _, fed_first, _ = acquire(parameters, fin, band, cycles=300, loop_class=StartupLoop)
    # both pair the feedback edge with the reference edge one or two periods later
    assert fed_first[0] == pytest.approx(masked[0], abs=1e-12)
    assert fed_first[:50] == pytest.approx(masked[:50], abs=2e-12)


def test_failed_point_above_a_stopped_one_ends_the_curve_at_the_stop():
    curve = FakeCurve()
    curve.points = {5: 600e-12, 6: 590e-12}
    curve.failed, curve.dead = {4}, {3}
    assert curve.ends_at_stop()
    curve.dead = set()
    assert not curve.ends_at_stop()
