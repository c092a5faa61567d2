import numpy as np
import pytest

from conftest import edge_wave
from quorum_taps.measure import (
    MeasurementError,
    band_reach,
    cell_delays,
    delay_gain,
    duty_error,
    edge_jitter,
    first_comparison,
    gain_ratio,
    held_level,
    lock_point,
    overshoot,
    phase_errors,
    phase_spacing_error,
    power,
    static_error,
    worst_jitter,
)

PS = 1e-12


# cell delays

def line_taps(t, period, rise_delays, fall_delays, cycles, first_cycle_extra=0.0, drops=()):
    """Differential taps c0..c5, where cell k adds rise_delays[k-1] or fall_delays[k-1].

    Each (k, n) in drops leaves out the pulse of cycle n on tap k.
    """
    taps = []
    rise_offset = 0.0
    fall_offset = 0.0
    for k in range(6):
        if k:
            rise_offset += rise_delays[k - 1]
            fall_offset += fall_delays[k - 1]
        rises = np.array([n * period + rise_offset for n in range(1, cycles)])
        falls = rises - rise_offset + fall_offset + period / 2
        # a slow first cycle that steady-state figures must skip
        rises[0] += k * first_cycle_extra
        falls[0] += k * first_cycle_extra
        dropped = [n for tap, n in drops if tap == k]
        rises = np.delete(rises, dropped)
        falls = np.delete(falls, dropped)
        vp = edge_wave(t, rises, falls, 0.4, 1.4)
        taps.append((vp, 1.8 - vp))
    return taps


RISE = np.array([300, 320, 340, 360, 380]) * PS
FALL = np.array([310, 335, 345, 370, 395]) * PS


def test_cell_delays_rise_fall_and_both():
    period = 2e-9
    t = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(t, period, RISE, FALL, 6, first_cycle_extra=50 * PS)
    delays = cell_delays(t, taps)
    np.testing.assert_allclose(delays.rise, RISE, atol=0.01 * PS)
    np.testing.assert_allclose(delays.fall, FALL, atol=0.01 * PS)
    np.testing.assert_allclose(delays.both, (RISE + FALL) / 2, atol=0.01 * PS)
    assert delays.rise_edges >= 2 and delays.fall_edges >= 2
    assert delays.period == pytest.approx(period, rel=1e-9)


@pytest.mark.parametrize("tap", [1, 3, 5])
def test_cell_delays_refuse_swapped_tap_polarity(tap):
    t = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(t, 2e-9, RISE, FALL, 6)
    taps[tap] = (taps[tap][1], taps[tap][0])
    with pytest.raises(MeasurementError, match="polarity"):
        cell_delays(t, taps)


@pytest.mark.parametrize("fraction, refused", [(0.49, False), (0.51, True)])
def test_cell_delay_limit_of_half_a_period(fraction, refused):
    t = np.arange(0, 12e-9, 5 * PS)
    slow = RISE.copy(), FALL.copy()
    slow[0][2] = slow[1][2] = fraction * 2e-9
    taps = line_taps(t, 2e-9, *slow, 6)
    if refused:
        with pytest.raises(MeasurementError, match="c3 lags c2 by over half"):
            cell_delays(t, taps)
    else:
        np.testing.assert_allclose(cell_delays(t, taps).rise, slow[0], atol=0.01 * PS)


def test_cell_delays_refuse_a_missing_edge():
    t = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(t, 2e-9, RISE, FALL, 6, drops=[(3, 2)])
    with pytest.raises(MeasurementError, match="missing"):
        cell_delays(t, taps)


def test_cell_delays_skip_a_first_pulse_that_dies_in_the_line():
    t = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(t, 2e-9, RISE, FALL, 6, drops=[(k, 0) for k in range(1, 6)])
    delays = cell_delays(t, taps)
    np.testing.assert_allclose(delays.rise, RISE, atol=0.01 * PS)
    np.testing.assert_allclose(delays.fall, FALL, atol=0.01 * PS)


def test_cell_delays_refuse_a_glitch_just_after_the_first_judged_edge():
    # c0 rises at 6 ns, the first edge past the two skipped cycles, and dips 0.1 ns later
    t = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(t, 2e-9, RISE, FALL, 6)
    vp, vn = taps[0][0].copy(), taps[0][1].copy()
    dip = (t > 6.1e-9) & (t < 6.16e-9)
    vp[dip], vn[dip] = 0.4, 1.4
    taps[0] = (vp, vn)
    with pytest.raises(MeasurementError, match="c0 has extra rise crossings"):
        cell_delays(t, taps)


def test_cell_delays_need_six_taps_and_cycles():
    t = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(t, 2e-9, RISE, FALL, 6)
    with pytest.raises(MeasurementError):
        cell_delays(t, taps[:5])
    short = t < 4e-9
    with pytest.raises(MeasurementError):
        cell_delays(t[short], [(p[short], n[short]) for p, n in taps])


def test_cell_delays_need_two_cycles_past_the_skipped_ones():
    # c0 rises at 2, 4, 6 and 8 ns
    t = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(t, 2e-9, RISE, FALL, 6)
    short = t < 7.8e-9
    with pytest.raises(MeasurementError, match="3 rising crossings"):
        cell_delays(t[short], [(p[short], n[short]) for p, n in taps])
    enough = t < 9.9e-9
    delays = cell_delays(t[enough], [(p[enough], n[enough]) for p, n in taps])
    np.testing.assert_allclose(delays.rise, RISE, atol=0.01 * PS)
    assert (delays.rise_edges, delays.fall_edges) == (2, 1)


def test_cell_delays_refuse_a_glitch():
    t = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(t, 2e-9, RISE, FALL, 6)
    vp = taps[2][0].copy()
    vp[(t > 7.2e-9) & (t < 7.26e-9)] = 0.4
    taps[2] = (vp, taps[2][1])
    with pytest.raises(MeasurementError):
        cell_delays(t, taps)


def test_cell_delays_refuse_a_dip_late_in_the_high_half():
    # tap c2 rises at 6.62 ns and dips below its complement 0.4 periods later
    period = 2e-9
    at = 0.4
    t = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(t, period, RISE, FALL, 6)
    vp, vn = taps[2][0].copy(), taps[2][1].copy()
    dip = (t > 6.62e-9 + at * period - 60 * PS) & (t < 6.62e-9 + at * period)
    vp[dip], vn[dip] = 0.4, 1.4
    taps[2] = (vp, vn)
    with pytest.raises(MeasurementError, match="c2 has extra rise crossings"):
        cell_delays(t, taps)


# delay gain

def test_delay_gain_central_and_one_sided():
    vc = np.linspace(0.2, 1.6, 8)
    delay = (700 - 100 * vc - 50 * vc**2) * PS
    gain = delay_gain(vc, delay)
    expected = (100 + 100 * vc) * PS
    np.testing.assert_allclose(gain[1:-1], expected[1:-1], rtol=1e-9)
    # one-sided ends carry the secant slope
    np.testing.assert_allclose(gain[0], (100 + 50 * (vc[0] + vc[1])) * PS, rtol=1e-9)
    np.testing.assert_allclose(gain[-1], (100 + 50 * (vc[-2] + vc[-1])) * PS, rtol=1e-9)


def piecewise_delay(vc, low_slope, high_slope):
    """Delay slopes of 1000 ps/V below 0.2 V and 5000 above 1.6 V lie outside the range."""
    knots = np.array([0.1, 0.2, 0.9, 1.6, 1.7])
    slopes = np.array([1000, low_slope, high_slope, 5000])
    values = np.concatenate([[2000], 2000 - np.cumsum(slopes * np.diff(knots))])
    return np.interp(vc, knots, values) * PS


@pytest.mark.parametrize("low, high", [(100, 250), (250, 100)])
def test_gain_ratio_either_order(low, high):
    vc = np.round(np.arange(0.1, 1.71, 0.1), 3)
    assert gain_ratio(vc, piecewise_delay(vc, low, high)) == pytest.approx(2.5, rel=1e-9)


def test_gain_ratio_of_rising_delay():
    vc = np.round(np.arange(0.1, 1.71, 0.1), 3)
    assert gain_ratio(vc, -piecewise_delay(vc, 100, 300)) == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(0.4, 1.6), (0.2, 1.4)])
def test_gain_ratio_refuses_short_grid(start, stop):
    vc = np.linspace(start, stop, 13)
    with pytest.raises(MeasurementError):
        gain_ratio(vc, (800 - 200 * vc) * PS)


@pytest.mark.parametrize(
    "start, stop, covered",
    [(0.3009, 1.5, True), (0.3011, 1.5, False), (0.3, 1.4991, True), (0.3, 1.4989, False)],
)
def test_gain_ratio_grid_ends_within_1_mv(start, stop, covered):
    vc = np.linspace(start, stop, 13)
    delay = (800 - 200 * vc - 40 * vc**2) * PS
    if covered:
        # the gain rises with VC, and the end points carry the secant slope
        expected = (200 + 40 * (vc[-2] + vc[-1])) / (200 + 40 * (vc[0] + vc[1]))
        assert gain_ratio(vc, delay) == pytest.approx(expected, rel=1e-9)
    else:
        with pytest.raises(MeasurementError, match="does not cover"):
            gain_ratio(vc, delay)


def test_vc_grid_must_rise_strictly():
    vc = np.round(np.arange(0.2, 1.61, 0.1), 3)
    vc[5] = vc[4]
    delay = (800 - 200 * np.arange(vc.size) / 10) * PS
    for function in (delay_gain, gain_ratio):
        with pytest.raises(MeasurementError, match="strictly increasing"):
            function(vc, delay)
        with pytest.raises(MeasurementError, match="strictly increasing"):
            function(vc[::-1], delay)


@pytest.mark.parametrize("vc, delay", [([0.3, 0.9, 1.5], [700, 600]), ([0.3], [700]), ([[0.3, 1.5]], [[700, 400]])])
def test_vc_grid_shape(vc, delay):
    for function in (delay_gain, gain_ratio):
        with pytest.raises(MeasurementError, match="1-D arrays of equal length"):
            function(vc, np.array(delay) * PS)


def test_gain_ratio_refuses_flat_or_turning_delay():
    vc = np.round(np.arange(0.2, 1.61, 0.1), 3)
    flat = np.where(vc < 0.8, 800 - 200 * vc, 640) * PS
    with pytest.raises(MeasurementError, match="zero"):
        gain_ratio(vc, flat)
    turning = (500 + 200 * (vc - 1.05) ** 2) * PS
    with pytest.raises(MeasurementError, match="changes sign"):
        gain_ratio(vc, turning)


def test_gain_ratio_needs_two_points_in_the_range():
    # only 0.3 and 1.5 V lie in the range, with central slopes of 110 and 160 ps over 1.3 V
    vc = [0.2, 0.3, 1.5, 1.6]
    delay = np.array([700, 690, 590, 530]) * PS
    assert gain_ratio(vc, delay) == pytest.approx((160 / 1.3) / (110 / 1.3), rel=1e-9)
    with pytest.raises(MeasurementError, match="fewer than two"):
        gain_ratio([0.2, 0.9, 1.6], [700 * PS, 600 * PS, 400 * PS])
    with pytest.raises(MeasurementError, match="fewer than two"):
        gain_ratio([0.2, 1.6], [700 * PS, 400 * PS])


# band reach

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("band, cycles", [("T", 1), ("2T", 2)])
def test_band_reach_interpolates_ends(band, cycles, sign):
    vc = np.linspace(0.25, 1.5, 6)
    delay = (600 - sign * 200 * (vc - 0.8)) * PS
    fmin, fmax = band_reach(vc, delay, 0.3, 1.31, band)
    ends = 600 - sign * 200 * (np.array([0.3, 1.31]) - 0.8)
    assert fmax == pytest.approx(cycles / (5 * ends.min() * PS), rel=1e-9)
    assert fmin == pytest.approx(cycles / (5 * ends.max() * PS), rel=1e-9)


@pytest.mark.parametrize("band, cycles", [("T", 1), ("2T", 2)])
def test_band_reach_sees_interior_extremes(band, cycles):
    # a delay curve that peaks and dips between the ends of the range
    vc = np.round(np.arange(0.3, 1.81, 0.1), 3)
    delay = np.full(vc.size, 500.0)
    delay[4] = 620
    delay[9] = 410
    fmin, fmax = band_reach(vc, delay * PS, 0.3, 1.4, band)
    assert fmin == pytest.approx(cycles / (5 * 620 * PS), rel=1e-9)
    assert fmax == pytest.approx(cycles / (5 * 410 * PS), rel=1e-9)


@pytest.mark.parametrize("start, covered", [(0.3009, True), (0.3011, False)])
def test_band_reach_grid_end_within_1_mv(start, covered):
    vc = np.linspace(start, 1.5, 6)
    delay = (600 - 200 * vc) * PS
    if covered:
        fmin, _ = band_reach(vc, delay, 0.3, 1.4, "T")
        assert fmin == pytest.approx(1 / (5 * delay[0]), rel=1e-9)
    else:
        with pytest.raises(MeasurementError, match="does not cover"):
            band_reach(vc, delay, 0.3, 1.4, "T")


def test_band_reach_refuses_short_grid():
    vc = np.linspace(0.35, 1.5, 6)
    with pytest.raises(MeasurementError):
        band_reach(vc, (600 - 200 * vc) * PS, 0.3, 1.4, "T")
    with pytest.raises(ValueError):
        band_reach(vc, (600 - 200 * vc) * PS, 0.35, 1.4, "3T")


def test_band_reach_refuses_a_delay_that_is_not_positive():
    vc = np.linspace(0.3, 1.5, 7)
    delay = (600 - 200 * vc) * PS
    delay[4] = 0.0
    with pytest.raises(MeasurementError, match="positive"):
        band_reach(vc, delay, 0.3, 1.4, "T")
    with pytest.raises(MeasurementError, match="positive"):
        band_reach(vc, -delay, 0.3, 1.4, "2T")


# phase spacing

def phase_edges(period, offsets, cycles=8):
    return [
        np.array([n * period + k * period / 10 + offsets.get(k, 0.0) for n in range(cycles)])
        for k in range(10)
    ]


@pytest.mark.parametrize(
    "offsets, worst, pair",
    [
        ({3: 4 * PS, 4: 2 * PS}, 4 * PS, 2),
        ({6: 3 * PS, 7: -4 * PS}, 7 * PS, 6),
        ({8: 2 * PS, 9: 5 * PS}, 5 * PS, 9),
    ],
)
def test_spacing_error_worst_pair(offsets, worst, pair):
    period = 1.25e-9
    result = phase_spacing_error(phase_edges(period, offsets), period)
    assert result.worst == pytest.approx(worst, abs=1e-6 * PS)
    assert result.pair == pair
    assert result.cycles == 7


def test_spacing_error_uses_given_period():
    period = 1.25e-9
    result = phase_spacing_error(phase_edges(period, {}), 2 * period)
    assert result.worst == pytest.approx(period / 10, rel=1e-9)


def test_spacing_error_window():
    period = 1.25e-9
    edges = phase_edges(period, {5: 9 * PS}, cycles=10)
    edges[5][7:] -= 9 * PS
    assert phase_spacing_error(edges, period).worst == pytest.approx(9 * PS * 7 / 9, rel=1e-6)
    result = phase_spacing_error(edges, period, t_start=7 * period, t_stop=9 * period)
    assert result.worst == pytest.approx(0.0, abs=1e-6 * PS)
    assert result.cycles == 2


def test_spacing_error_from_a_single_cycle():
    period = 1.25e-9
    edges = phase_edges(period, {4: 3 * PS})
    result = phase_spacing_error(edges, period, t_start=2 * period, t_stop=3.5 * period)
    assert result.cycles == 1
    assert result.worst == pytest.approx(3 * PS, abs=1e-6 * PS)
    with pytest.raises(MeasurementError, match="fewer than two ph0 edges"):
        phase_spacing_error(edges, period, t_start=2 * period, t_stop=2.5 * period)


def test_spacing_error_refuses_missing_or_swapped_phase():
    period = 1.25e-9
    edges = phase_edges(period, {})
    edges[4] = np.delete(edges[4], 3)
    with pytest.raises(MeasurementError):
        phase_spacing_error(edges, period)
    edges = phase_edges(period, {})
    edges[4], edges[5] = edges[5], edges[4]
    with pytest.raises(MeasurementError):
        phase_spacing_error(edges, period)
    with pytest.raises(MeasurementError):
        phase_spacing_error(phase_edges(period, {})[:9], period)


@pytest.mark.parametrize("phase", [1, 4, 9])
def test_spacing_error_refuses_an_extra_pulse(phase):
    period = 1.25e-9
    edges = phase_edges(period, {})
    # a runt pulse 62.5 ps after the phase's own edge in cycle 3
    edges[phase] = np.sort(np.append(edges[phase], edges[phase][3] + period / 20))
    with pytest.raises(MeasurementError, match=f"ph{phase} has 2 rising edges"):
        phase_spacing_error(edges, period)
    # outside the window it is not judged
    result = phase_spacing_error(edges, period, t_start=4 * period)
    assert result.worst == pytest.approx(0.0, abs=1e-6 * PS)
    assert result.cycles == 3


@pytest.mark.parametrize("first, second", [(3 * PS, 8 * PS), (8 * PS, 3 * PS)])
def test_spacing_error_worst_pair_either_order(first, second):
    # ph2 and ph3 late by unequal amounts
    period = 1.25e-9
    result = phase_spacing_error(phase_edges(period, {2: first, 3: second}), period)
    expected = np.zeros(10)
    expected[1:4] = [first, second - first, -second]
    np.testing.assert_allclose(result.deviations, expected, atol=1e-6 * PS)
    assert result.worst == pytest.approx(8 * PS, abs=1e-6 * PS)
    assert result.pair == (3 if second > first else 1)


# phase errors, lock and static error

def test_phase_error_sign_and_pairing():
    ref = np.arange(1, 6) * 2e-9
    fed = ref + np.array([30, -20, 0, 5, -700]) * PS
    times, errors = phase_errors(ref, fed)
    np.testing.assert_allclose(times, fed)
    np.testing.assert_allclose(errors, np.array([30, -20, 0, 5, -700]) * PS, atol=1e-6 * PS)


def test_phase_error_needs_edges():
    with pytest.raises(MeasurementError):
        phase_errors([], [1e-9])
    with pytest.raises(MeasurementError, match="two reference edges"):
        phase_errors([2e-9], [1e-9], first=(2e-9, 1e-9))
    with pytest.raises(MeasurementError, match="from the first comparison on"):
        phase_errors([2e-9, 4e-9], [1e-9, 3e-9], first=(2e-9, 3.5e-9))


COMPARE = 2.5e-9
LAGS = np.array([1200, -1200, 700, -300, 40, -5, 0]) * PS


def compared_edges(lags):
    """Reference edges with a masked one ahead, and feedback edges with one before the first comparison."""
    ref = np.arange(lags.size + 1) * COMPARE + 10e-9
    fed = np.concatenate([[ref[0] - 0.2e-9], ref[1:] + lags])
    return ref, fed


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_error_in_arrival_order_from_the_first_comparison(sign):
    ref, fed = compared_edges(sign * LAGS)
    times, errors = phase_errors(ref, fed, first=(ref[1], fed[1]))
    np.testing.assert_allclose(times, fed[1:])
    np.testing.assert_allclose(errors, sign * LAGS, atol=1e-6 * PS)

    # a reference edge that is still waiting for its partner at the end is left out
    times, errors = phase_errors(np.append(ref, ref[-1] + COMPARE), fed, first=(ref[1], fed[1]))
    assert errors.size == LAGS.size


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("fraction, refused", [(0.49, False), (0.52, True), (0.6, True)])
def test_phase_error_over_half_a_compare_period_is_refused(sign, fraction, refused):
    # a settled comparison first, so the start allowance for a feedback-first error is spent
    lags = np.array([10 * PS, sign * fraction * COMPARE, 100 * PS, 10 * PS])
    ref, fed = compared_edges(lags)
    if refused:
        with pytest.raises(MeasurementError, match="beyond half"):
            phase_errors(ref, fed, first=(ref[1], fed[1]))
    else:
        errors = phase_errors(ref, fed, first=(ref[1], fed[1]))[1]
        np.testing.assert_allclose(errors, lags, atol=1e-6 * PS)
    # the nearest reference edge would read a lag of 0.6 periods as a lead of 0.4
    assert phase_errors(ref, fed)[1][2] == pytest.approx(lags[1] - sign * (fraction > 0.5) * COMPARE)


@pytest.mark.parametrize(
    "start, refused",
    [(-0.6, False), (-0.98, False), (-1.02, True), (0.52, True), (0.6, True)],
)
def test_phase_error_start_allowance_is_for_feedback_first_only(start, refused):
    # The start from the feedback side can read the feedback edge first by more than half a
    # compare period, up to a whole one, until the error first comes inside half a period.
    lags = np.array([start * COMPARE, -0.55 * COMPARE, -0.3 * COMPARE, 10 * PS])
    ref, fed = compared_edges(lags)
    if refused:
        with pytest.raises(MeasurementError, match="compare period"):
            phase_errors(ref, fed, first=(ref[1], fed[1]))
    else:
        errors = phase_errors(ref, fed, first=(ref[1], fed[1]))[1]
        np.testing.assert_allclose(errors, lags, atol=1e-6 * PS)


def test_phase_error_allowance_ends_once_inside_half_a_period():
    lags = np.array([-0.7 * COMPARE, -0.3 * COMPARE, -0.6 * COMPARE, 10 * PS])
    ref, fed = compared_edges(lags)
    with pytest.raises(MeasurementError, match="comparison 2 .*beyond half"):
        phase_errors(ref, fed, first=(ref[1], fed[1]))


def test_phase_error_refuses_a_lost_edge():
    ref, fed = compared_edges(np.full(8, 20 * PS))
    with pytest.raises(MeasurementError, match="comparison 4 "):
        phase_errors(ref, np.delete(fed, 5), first=(ref[1], fed[1]))
    with pytest.raises(MeasurementError, match="comparison 4 "):
        phase_errors(np.delete(ref, 5), fed, first=(ref[1], fed[1]))


@pytest.mark.parametrize("lag", [300 * PS, -300 * PS, 3 * PS, -3 * PS])
def test_first_comparison_from_each_first_pulse(lag):
    ref, fed = compared_edges(np.full(6, lag))
    # Each detector output pulses 50 ps after its own edge, the masked edge and the early
    # feedback edge excepted.
    up = ref[1:] + 50 * PS
    dn = fed[1:] + 50 * PS
    assert first_comparison(ref, fed, up, dn) == (ref[1], fed[1])
    # a pulse that comes with a skew after the other one still names its own edge
    assert first_comparison(ref, fed, up + 20 * PS, dn) == (ref[1], fed[1])
    assert first_comparison(ref, fed, up, dn + 20 * PS) == (ref[1], fed[1])


def test_first_comparison_needs_both_pulses_and_their_edges():
    ref, fed = compared_edges(np.full(6, 30 * PS))
    up = ref[1:] + 50 * PS
    dn = fed[1:] + 50 * PS
    with pytest.raises(MeasurementError, match="no whole comparison"):
        first_comparison(ref, fed, up, [])
    with pytest.raises(MeasurementError, match="no whole comparison"):
        first_comparison(ref, fed, [], dn)
    with pytest.raises(MeasurementError, match="no reference edge"):
        first_comparison(ref, fed, [ref[0] - 1e-9], dn)
    with pytest.raises(MeasurementError, match="no feedback edge"):
        first_comparison(ref, fed, up, [fed[0] - 1e-9])


def settling(count=200, settle=40):
    """Errors of 1 ns decaying below 25 ps exactly at comparison `settle`."""
    n = np.arange(count)
    errors = np.where(n < settle, 1e-9 * (1 - n / settle) + 26 * PS, 10 * PS)
    return n * 2e-9, errors


def test_lock_point_first_settled_comparison():
    times, errors = settling()
    assert lock_point(times, errors) == 40
    assert lock_point(times, -errors) == 40


def test_lock_point_after_a_late_excursion():
    times, errors = settling(count=260)
    errors[120] = -30 * PS
    assert lock_point(times, errors) == 121
    errors[170] = 30 * PS
    assert lock_point(times, errors) is None


def test_lock_point_waits_for_quiet_flags():
    times, errors = settling()
    flags = [(times[60] + 0.1e-9, times[60] + 0.3e-9)]
    assert lock_point(times, errors, flag_times=flags) == 61
    assert lock_point(times, errors, flag_times=[(times[10], times[12])]) == 40


@pytest.mark.parametrize("error, lock", [(25 * PS, 39), (25.01 * PS, 40)])
def test_lock_point_tolerance_is_inclusive(error, lock):
    times, errors = settling()
    errors[39] = error
    assert lock_point(times, errors) == lock
    assert lock_point(times, -errors) == lock


def test_lock_point_refuses_unequal_arrays():
    times, errors = settling()
    with pytest.raises(MeasurementError, match="equal length"):
        lock_point(times, errors[:-1])
    with pytest.raises(MeasurementError, match="equal length"):
        lock_point(times.reshape(2, -1), errors.reshape(2, -1))


def test_lock_point_of_a_single_comparison():
    assert lock_point([1e-9], [0.0], hold=1) is None
    assert lock_point([1e-9, 3e-9], [0.0, 0.0], hold=1) == 0


def test_lock_point_needs_hold():
    times, errors = settling(count=139)
    assert lock_point(times, errors) is None
    times, errors = settling(count=140)
    assert lock_point(times, errors) == 40


@pytest.mark.parametrize("before, lock", [(0.3e-9, 61), (0.9e-9, 61), (1.1e-9, 60)])
def test_lock_point_counts_a_flag_just_before_its_edge(before, lock):
    # Comparison 60 owns the 1 ns before its edge, so a flag that ends there delays the lock.
    times, errors = settling()
    flags = [(times[60] - before - 0.4e-9, times[60] - before)]
    assert lock_point(times, errors, flag_times=flags) == lock


def test_lock_point_counts_flags_after_the_hold():
    times, errors = settling(count=400)
    assert lock_point(times, errors, flag_times=[(times[250], times[250] + 0.2e-9)]) == 251
    held = [(times[150] + 0.2e-9, times[-1] + 1e-9)]
    assert lock_point(times, errors, flag_times=held, end=times[-1] + 1e-9) is None


def test_lock_point_counts_missing_comparisons():
    times, errors = settling(count=300)
    gap = np.delete(np.arange(300), [120, 121])
    assert lock_point(times[gap], errors[gap]) == 120
    # one missing comparison leaves a gap of two periods, a late edge one of 1.4
    gap = np.delete(np.arange(300), 120)
    assert lock_point(times[gap], errors[gap]) == 120
    late = times.copy()
    late[120:] += 0.4 * 2e-9
    assert lock_point(late, errors) == 40
    late[120:] += 0.2 * 2e-9
    assert lock_point(late, errors) == 120
    # comparisons that stop at 150 while the record runs on
    assert lock_point(times[:150], errors[:150], end=times[299]) is None
    assert lock_point(times[:150], errors[:150], end=times[149] + 1e-9) == 40
    assert lock_point(times[:150], errors[:150], end=times[149] + 1.4 * 2e-9) == 40
    assert lock_point(times[:150], errors[:150], end=times[149] + 1.6 * 2e-9) is None


def test_lock_point_ignores_a_flag_after_the_judged_span():
    times, errors = settling()
    # the last comparison owns the half period after its edge
    assert lock_point(times, errors, flag_times=[(times[-1] + 0.5e-9, times[-1] + 0.7e-9)]) is None
    flags = [(times[-1] + 2e-9, times[-1] + 3e-9)]
    assert lock_point(times, errors, flag_times=flags) == 40
    assert lock_point(times, errors, flag_times=flags, end=times[-1] + 2.5e-9) is None


def test_static_error_is_magnitude_of_mean():
    assert static_error(np.array([3, -1, 1]) * PS) == pytest.approx(1 * PS)
    assert static_error(np.array([-3, 1, -1]) * PS) == pytest.approx(1 * PS)
    with pytest.raises(MeasurementError):
        static_error([])


# power

def test_power_of_delivering_supply():
    period = 2e-9
    t = np.linspace(0, 10 * period, 2001)
    current = -(2e-3 + 5e-3 * np.sin(2 * np.pi * t / period))
    assert power(t, 1.8, current, 2 * period, 7 * period) == pytest.approx(3.6e-3, rel=1e-6)
    assert power(t, np.full_like(t, 1.8), -current, 0, 10 * period) == pytest.approx(-3.6e-3, rel=1e-6)


def test_power_window_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = -np.array([0.0, 1.0, 2.0, 3.0])
    # mean of a ramp from 0.5 to 2.5 is 1.5
    assert power(t, 2.0, current, 0.5, 2.5) == pytest.approx(3.0)


def test_power_refuses_window_outside_record():
    t = np.linspace(0, 1e-8, 11)
    with pytest.raises(MeasurementError):
        power(t, 1.8, -np.ones_like(t), 0, 2e-8)
    with pytest.raises(MeasurementError):
        power(t, 1.8, -np.ones_like(t), 5e-9, 5e-9)


# acquisition overshoot

@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_past_zero(sign):
    errors = sign * np.array([-400, -200, -50, 30, 60, 20, -5, 4]) * PS
    start, fraction = overshoot(errors)
    assert start == pytest.approx(sign * -400 * PS)
    assert fraction == pytest.approx(0.15)


def test_overshoot_without_crossing_is_zero():
    errors = np.array([-400, -300, -100, -20, -5]) * PS
    assert overshoot(errors) == (pytest.approx(-400 * PS), 0.0)
    assert overshoot(-errors)[1] == 0.0


def test_overshoot_of_two_comparisons():
    assert overshoot(np.array([-400, 100]) * PS) == (pytest.approx(-400 * PS), pytest.approx(0.25))


def test_overshoot_needs_a_start_error():
    with pytest.raises(MeasurementError):
        overshoot(np.array([0.0, 10 * PS]))
    with pytest.raises(MeasurementError):
        overshoot(np.array([-400 * PS]))


# input duty

def clock_edges(period, high, count, start=1e-9):
    rises = start + period * np.arange(count)
    return rises, rises + high


@pytest.mark.parametrize("offset", [8 * PS, -3 * PS])
def test_duty_error_is_high_time_against_half_period(offset):
    period = 1.25e-9
    rises, falls = clock_edges(period, period / 2 + offset, 40)
    assert duty_error(rises, falls) == pytest.approx(offset, abs=1e-6 * PS)
    assert duty_error(rises, falls, cycles=20) == pytest.approx(offset, abs=1e-6 * PS)


def test_duty_error_window_and_last_cycles():
    period = 2e-9
    rises, falls = clock_edges(period, period / 2, 40)
    falls[:19] += 10 * PS
    # 39 whole cycles, of which the first 19 are 10 ps long high
    assert duty_error(rises, falls, cycles=20) == pytest.approx(0.0, abs=1e-6 * PS)
    assert duty_error(rises, falls, t1=rises[19]) == pytest.approx(10 * PS, abs=1e-6 * PS)
    assert duty_error(rises, falls, t0=rises[10]) == pytest.approx(10 * PS * 9 / 29, abs=1e-6 * PS)


def test_duty_error_of_exactly_the_cycles_asked_for():
    period = 2e-9
    rises, falls = clock_edges(period, period / 2 + 4 * PS, 21)
    assert duty_error(rises, falls, cycles=20) == pytest.approx(4 * PS, abs=1e-6 * PS)
    with pytest.raises(MeasurementError, match="20 rising edges, too few for 20 whole cycles"):
        duty_error(rises[:20], falls[:20], cycles=20)
    assert duty_error(rises[:2], falls[:2]) == pytest.approx(4 * PS, abs=1e-6 * PS)


def test_duty_error_refuses_missing_edges():
    rises, falls = clock_edges(2e-9, 1e-9, 30)
    with pytest.raises(MeasurementError):
        duty_error(rises, np.delete(falls, 12))
    with pytest.raises(MeasurementError):
        duty_error(rises, np.sort(np.append(falls, falls[12] + 0.2e-9)))
    with pytest.raises(MeasurementError):
        duty_error(rises, falls, cycles=30)
    with pytest.raises(MeasurementError):
        duty_error(rises[:1], falls[:1])


# held level

def test_held_level_high_low_and_changing():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 4e-9, 0.1, 1.7)
    assert held_level(t, v, 0.9, 5e-9, 10e-9) == 1
    assert held_level(t, v, 0.9, 0, 3.9e-9) == 0
    assert held_level(t, 1.8 - v, np.full_like(t, 0.9), 5e-9, 10e-9) == 0
    with pytest.raises(MeasurementError):
        held_level(t, v, 0.9, 3e-9, 10e-9)
    with pytest.raises(MeasurementError):
        held_level(t, v, 0.9, 5e-9, 11e-9)


# edge jitter

def wobbling_edges(period, amplitude, count=44, skip=5):
    """Edges displaced by +a, -a, -a, +a in turn, which leaves their fitted line exact."""
    pattern = np.resize([1.0, -1.0, -1.0, 1.0], count)
    edges = 3e-9 + period * np.arange(skip + count)
    edges[skip:] += amplitude * pattern
    edges[:skip] += 200 * PS  # start-up edges that must be dropped
    return edges


def test_edge_jitter_known_answer():
    edges = wobbling_edges(1.25e-9, 6 * PS)
    assert edge_jitter(edges) == pytest.approx(12 * PS, rel=1e-6)
    # a steady drift is taken out by the fit
    assert edge_jitter(edges + 0.01 * np.arange(edges.size) * PS) == pytest.approx(12 * PS, rel=1e-6)


@pytest.mark.parametrize("first, second", [(4 * PS, 9 * PS), (9 * PS, 4 * PS)])
def test_worst_jitter_either_order(first, second):
    phases = [wobbling_edges(1.25e-9, 1 * PS) + k * 125 * PS for k in range(10)]
    phases[2] = wobbling_edges(1.25e-9, first) + 250 * PS
    phases[7] = wobbling_edges(1.25e-9, second) + 875 * PS
    jitter, phase = worst_jitter(phases)
    assert jitter == pytest.approx(18 * PS, rel=1e-6)
    assert phase == (7 if second > first else 2)


def test_edge_jitter_needs_ten_edges_after_the_skipped_ones():
    edges = wobbling_edges(1.25e-9, 3 * PS)
    assert edge_jitter(edges[:15]) == pytest.approx(6 * PS, rel=1e-6)
    with pytest.raises(MeasurementError, match="9 edges after the first 5"):
        edge_jitter(edges[:14])


@pytest.mark.parametrize("late, missing", [(0.45, False), (0.55, True)])
def test_edge_jitter_reads_a_step_of_over_one_and_a_half_periods_as_missing(late, missing):
    edges = wobbling_edges(1.25e-9, 0.0)
    edges[20:] += late * 1.25e-9
    edges[21:] -= late * 1.25e-9
    if missing:
        with pytest.raises(MeasurementError, match="missing"):
            edge_jitter(edges)
    else:
        assert edge_jitter(edges) > 0.9 * late * 1.25e-9


def test_edge_jitter_refuses_missing_or_few_edges():
    edges = wobbling_edges(1.25e-9, 3 * PS)
    with pytest.raises(MeasurementError):
        edge_jitter(np.delete(edges, 20))
    with pytest.raises(MeasurementError):
        edge_jitter(edges[:14])
    with pytest.raises(MeasurementError):
        worst_jitter([])
