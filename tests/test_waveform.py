import numpy as np
import pytest

from quorum_taps.waveform import (
    WaveformError,
    crossings,
    differential_crossings,
    high_intervals,
    normalise_name,
    read_wrdata,
)


@pytest.mark.parametrize(
    "raw, name",
    [
        ("v(c0p)", "c0p"),
        ("C0P", "c0p"),
        ("V(XDLL.VC)", "xdll.vc"),
        ("xdll.vc", "xdll.vc"),
        ("i(vsup)", "vsup#branch"),
        ("vsup#branch", "vsup#branch"),
    ],
)
def test_names_are_normalised(raw, name):
    assert normalise_name(raw) == name


def test_read_good_table(cases):
    data = read_wrdata(cases / "wrdata_good.txt", ["c0p", "v(c0n)", "i(vsup)", "xdll.vc"])
    assert set(data) == {"time", "c0p", "c0n", "vsup#branch", "xdll.vc"}
    np.testing.assert_allclose(data["time"], [0, 1e-10, 2e-10, 3e-10])
    np.testing.assert_allclose(data["c0n"], [0, 0.6, 1.2, 1.8])
    np.testing.assert_allclose(data["vsup#branch"], [-1e-3, -2e-3, -3e-3, -2e-3])


@pytest.mark.parametrize("scale", ["TIME", "v(t)"])
def test_scale_is_always_time(tmp_path, scale):
    path = tmp_path / "scale.txt"
    path.write_text(f" {scale} v(a)\n 0 1\n 1e-9 2\n")
    np.testing.assert_allclose(read_wrdata(path, ["time", "a"])["time"], [0, 1e-9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "case, reason",
    [
        ("wrdata_empty.txt", "file is empty"),
        ("wrdata_no_header.txt", "not a header"),
        ("wrdata_header_only.txt", "no data rows"),
        ("wrdata_short_row.txt", "row 3 has 2 values, header has 3"),
        ("wrdata_long_rows.txt", "row 2 has 4 values, header has 3"),
        ("wrdata_text_value.txt", "row 3 is not numeric"),
        ("wrdata_nan.txt", "nan or inf"),
        ("wrdata_inf.txt", "nan or inf"),
        ("wrdata_time_backwards.txt", "time scale goes backwards"),
        ("wrdata_duplicate_conflict.txt", "two different columns are both named c0p"),
    ],
)
def test_garbled_file_fails(cases, case, reason):
    with pytest.raises(WaveformError, match=reason):
        read_wrdata(cases / case)


def test_repeated_time_point_is_kept(cases):
    # a repeated time point puts no sample out of order, so only a step below zero is refused
    data = read_wrdata(cases / "wrdata_time_repeated.txt", ["c0p"])
    np.testing.assert_allclose(data["time"], [0, 1e-10, 2e-10, 2e-10, 3e-10])


def test_missing_vector_fails(cases):
    with pytest.raises(WaveformError, match="c1p"):
        read_wrdata(cases / "wrdata_good.txt", ["c0p", "c1p"])


def test_agreeing_duplicate_is_kept(cases):
    data = read_wrdata(cases / "wrdata_duplicate_agrees.txt", ["c0p", "c0n"])
    np.testing.assert_allclose(data["c0p"], [1.8, 1.2, 0.6])


def test_crossings_on_triangle():
    # triangle 0 -> 1 -> 0 -> 1 over 0..3 ns, so 0.25 is crossed at 0.25, 1.75 and 2.25 ns
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    v = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [0.25e-9, 2.25e-9])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [1.75e-9])
    np.testing.assert_allclose(crossings(t, v, 0.25, "both"), [0.25e-9, 1.75e-9, 2.25e-9])


def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    np.testing.assert_allclose(crossings(t, v, 0.0, "rise"), [1.0])
    np.testing.assert_allclose(crossings(t, v, 0.0, "fall"), [3.0])


def test_differential_crossings_follow_polarity():
    t = np.linspace(0, 4e-9, 401)
    vp = 0.9 + 0.5 * np.sin(2 * np.pi * t / 2e-9)
    vn = 0.9 - 0.5 * np.sin(2 * np.pi * t / 2e-9)
    np.testing.assert_allclose(differential_crossings(t, vp, vn, "rise"), [2e-9], atol=1e-13)
    np.testing.assert_allclose(differential_crossings(t, vp, vn, "fall"), [1e-9, 3e-9], atol=1e-13)


def test_bad_edge_name_fails():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_high_intervals_with_open_ends():
    t = np.arange(7.0)
    v = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    np.testing.assert_allclose(high_intervals(t, v, 0.5), [[0.0, 1.5], [3.5, 6.0]])


def test_two_point_trace_is_enough():
    np.testing.assert_allclose(crossings([0.0, 1.0], [0.0, 1.0], 0.25, "rise"), [0.25])
    np.testing.assert_allclose(high_intervals([0.0, 1.0], [1.0, 0.0], 0.5), [[0.0, 0.5]])


@pytest.mark.parametrize(
    "t, v",
    [
        ([0.0], [1.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0, 3.0], [[0.0, 1.0], [0.0, 1.0]]),
        ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
        ([], []),
    ],
)
def test_garbled_trace_fails(t, v):
    with pytest.raises(WaveformError):
        crossings(t, v, 0.5, "rise")
    with pytest.raises(WaveformError):
        high_intervals(t, v, 0.5)


def test_high_intervals_from_a_start_on_the_level():
    # the first samples sit on the level and rise after, so the record starts high
    t = np.arange(5.0)
    np.testing.assert_allclose(high_intervals(t, [0.5, 0.5, 1.0, 1.0, 0.0], 0.5), [[0.0, 3.5]])
    np.testing.assert_allclose(high_intervals(t, [0.5, 0.5, 0.0, 0.0, 1.0], 0.5), [[3.5, 4.0]])
    # a start on the level that rises and falls at once is no rising edge
    np.testing.assert_allclose(high_intervals(t, [0.5, 1.0, 0.0, 0.0, 1.0], 0.5), [[0.0, 1.5], [3.5, 4.0]])
    np.testing.assert_allclose(crossings(t, [0.5, 1.0, 0.0, 0.0, 1.0], 0.5, "rise"), [3.5])
    assert high_intervals(t, np.full(5, 0.5), 0.5).shape == (0, 2)
