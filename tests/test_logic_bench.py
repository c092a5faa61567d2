import re

import pytest

from quorum_taps.agree import CODE_COUNTS
from quorum_taps.logic_bench import (
    BenchError,
    SYSTEM_PERIOD,
    case_failures,
    cosim_faults,
    cosim_figures,
    lint_problems,
    unknown_outputs,
)


def text(cases, name):
    return (cases / name).read_text()


# cocotb results and check records

def test_failures_by_case(cases):
    failed = case_failures(cases / "logic_results_mixed.xml", cases / "logic_checks_mixed.jsonl")
    assert failed == {
        "lock_800": ["lock band", "order"],
        "reference_loss": ["ended with an error"],
        "slip_while_acquiring": ["recorded no checks"],
    }
    assert sum(len(checks) for checks in failed.values()) == 4


def test_passing_cases_give_no_failures(cases, tmp_path):
    records = tmp_path / "checks.jsonl"
    lines = text(cases, "logic_checks_mixed.jsonl").splitlines()
    records.write_text("\n".join(line.replace("false", "true") for line in lines) + "\n")
    results = tmp_path / "results.xml"
    xml = text(cases, "logic_results_mixed.xml")
    xml = xml.replace('<failure message="lock_800: order" />', "").replace('<failure message="ModelError" />', "")
    results.write_text(xml)
    failed = case_failures(results, records)
    assert set(failed) == {"reference_loss", "slip_while_acquiring"}
    assert failed["reference_loss"] == ["recorded no checks"]


@pytest.mark.parametrize("results, records", [
    ("logic_results_empty.xml", "logic_checks_mixed.jsonl"),
    ("logic_results_cut.xml", "logic_checks_mixed.jsonl"),
    ("logic_results_missing.xml", "logic_checks_mixed.jsonl"),
    ("logic_results_mixed.xml", "logic_checks_garbled.jsonl"),
    ("logic_results_mixed.xml", "logic_checks_text_verdict.jsonl"),
    ("logic_results_mixed.xml", "logic_checks_missing.jsonl"),
])
def test_unreadable_results_fail(cases, results, records):
    with pytest.raises(BenchError):
        case_failures(cases / results, cases / records)


# reset test

def test_unknown_outputs(cases):
    assert unknown_outputs(text(cases, "logic_reset_clean.log")) == 0
    assert unknown_outputs(text(cases, "logic_reset_unknown.log")) == 2


@pytest.mark.parametrize("name", ["logic_reset_missing.log", "logic_reset_twice.log"])
def test_reset_report_must_hold_one_count(cases, name):
    with pytest.raises(BenchError):
        unknown_outputs(text(cases, name))


# lint and synthesis

def test_clean_lint(cases):
    assert lint_problems(text(cases, "logic_verilator_clean.log"), 0, text(cases, "logic_yosys_clean.log"), 0) == []


def test_verilator_warning_counts(cases):
    problems = lint_problems(text(cases, "logic_verilator_warning.log"), 1, text(cases, "logic_yosys_clean.log"), 0)
    assert len(problems) == 2
    assert "UNUSEDSIGNAL" in problems[0]


def test_yosys_warning_counts(cases):
    problems = lint_problems(text(cases, "logic_verilator_clean.log"), 0, text(cases, "logic_yosys_warning.log"), 0)
    assert problems == ["Warning: Replacing memory \\state with list of registers."]


def test_unfinished_synthesis_fails(cases):
    assert lint_problems(text(cases, "logic_verilator_clean.log"), 0, text(cases, "logic_yosys_unfinished.log"), 0)
    assert lint_problems(text(cases, "logic_verilator_clean.log"), 0, text(cases, "logic_yosys_clean.log"), 1)


# d_cosim sequence

def good(cases):
    return cosim_figures(text(cases, "logic_cosim_good.log"))


def test_cosim_sequence_in_order(cases):
    figures = good(cases)
    assert figures["clk_en_rise"] == pytest.approx(350.106e-9)
    assert figures["run_rise"] == pytest.approx(390.106e-9)
    assert figures["freeze_max"] == 0
    assert cosim_faults(figures) == []


def test_cosim_swapped_run_and_clk_en(cases):
    figures = good(cases)
    figures["run_rise"], figures["clk_en_rise"] = figures["clk_en_rise"], figures["run_rise"]
    faults = cosim_faults(figures)
    assert "run rose -2.00 cycles after clk_en" in faults
    assert "clk_en and preset did not move on the same edge" in faults


@pytest.mark.parametrize("cycles, ok", [(1, False), (1.95, True), (2.05, True), (3, False)])
def test_cosim_fill_length(cases, cycles, ok):
    figures = good(cases)
    figures["run_rise"] = figures["clk_en_rise"] + cycles * SYSTEM_PERIOD
    assert (cosim_faults(figures) == []) == ok


def test_cosim_band_after_preset(cases):
    figures = good(cases)
    figures["band_rise"] = figures["preset_fall"] + SYSTEM_PERIOD
    assert "no comparator strobe between the band setting and the fall of preset" in cosim_faults(figures)


@pytest.mark.parametrize("cycles, ok", [(1.9, False), (2.1, True), (5.9, True), (6.1, False)])
def test_cosim_hold_ends_on_reading(cases, cycles, ok):
    figures = good(cases)
    figures["vc_high_rise"] = figures["preset_fall"] - cycles * SYSTEM_PERIOD
    faults = cosim_faults(figures)
    assert faults == ([] if ok else [f"preset fell {cycles:.1f} cycles after vc_high rose"])


@pytest.mark.parametrize("cycles, ok", [(63.9, False), (64.0, True), (68.0, True), (68.1, False)])
def test_cosim_lock_wait_limits(cases, cycles, ok):
    figures = good(cases)
    figures["lock_rise"] = figures["dn_wide_fall"] + cycles * SYSTEM_PERIOD
    assert len(cosim_faults(figures)) == (0 if ok else 1)


@pytest.mark.parametrize("cycles, ok", [(4, True), (6, False)])
def test_cosim_slow_start(cases, cycles, ok):
    # the band comes 7.25 cycles after reset release in the good run; the limit is 12
    figures = good(cases)
    for name in ("band_rise", "strobe_rise", "rng1_fall"):
        figures[name] += cycles * SYSTEM_PERIOD
    assert len(cosim_faults(figures)) == (0 if ok else 1)


@pytest.mark.parametrize("name", ["logic_cosim_no_lock.log", "logic_cosim_nan.log"])
def test_cosim_missing_figure_fails(cases, name):
    with pytest.raises(BenchError):
        cosim_figures(text(cases, name))


def test_cosim_range_code_after_clock(cases):
    figures = good(cases)
    figures["rng1_fall"] = figures["clk_en_rise"] + SYSTEM_PERIOD
    assert cosim_faults(figures) == ["rng1 did not fall to range code 1 between reset release and clk_en"]


@pytest.mark.parametrize("name, value, ok", [
    ("rng0_min", 0.0, False), ("rng0_min", 0.95, True),
    ("rng2_max", 1.8, False), ("rng2_max", 0.85, True),
    ("freeze_max", 0.95, False), ("freeze_max", 0.85, True),
    ("strobe_run_max", 0.95, False), ("strobe_run_max", 0.85, True),
    ("swap_max", 0.95, False), ("swap_max", 0.85, True),
])
def test_cosim_levels(cases, name, value, ok):
    figures = good(cases)
    figures[name] = value
    assert len(cosim_faults(figures)) == (0 if ok else 1)


# range code table

def rtl_table(root):
    """First count of each code, per band, from the control block's source (0 for the code that
    the lowest counts get)."""
    source = (root / "rtl" / "dll_ctrl.sv").read_text()
    values = dict(re.findall(r"localparam int (T2?_CODE\d_MIN)\s*=\s*(\d+);", source))
    body = re.search(r"function automatic logic \[1:0\] table_code.*?endfunction", source, re.S).group(0)
    two_t, t = re.fullmatch(r".*?if \(two_t\) begin(.*?)\bend\b(.*)", body, re.S).groups()
    table = {}
    for band, branch in ((True, two_t), (False, t)):
        steps = re.findall(r"count >= COUNT_BITS'\((T2?_CODE(\d)_MIN)\)\) return 2'd(\d)", branch)
        assert steps and all(name_code == returned for _, name_code, returned in steps)
        assert all(name.startswith("T2") == band for name, _, _ in steps)
        lowest = re.findall(r"^\s*return 2'd(\d);", branch, re.M)
        assert len(lowest) == 1
        firsts = [None] * 4
        firsts[int(lowest[0])] = 0
        for name, code, _ in steps:
            firsts[int(code)] = int(values[name])
        table[band] = tuple(firsts)
    return table


def test_code_counts_match_the_rtl(root):
    assert CODE_COUNTS == rtl_table(root)


def test_rtl_table_reader_sees_a_changed_bin(root, tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    source = (root / "rtl" / "dll_ctrl.sv").read_text()
    first = int(re.search(r"T2_CODE1_MIN = (\d+);", source).group(1))
    (rtl / "dll_ctrl.sv").write_text(source.replace(f"T2_CODE1_MIN = {first};", f"T2_CODE1_MIN = {first + 1};"))
    assert rtl_table(tmp_path)[True][1] == first + 1
    assert rtl_table(root)[True][1] == first


def test_rtl_table_reader_sees_the_lowest_code(root, tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    source = (root / "rtl" / "dll_ctrl.sv").read_text()
    source = re.sub(r"localparam int T_CODE1_MIN\s*=\s*\d+;\n", "", source)
    source = source.replace("    localparam int T_CODE2_MIN", "    localparam int T_CODE1_MIN  = 131;\n    localparam int T_CODE2_MIN")
    body = re.search(r"function automatic logic \[1:0\] table_code.*?endfunction", source, re.S).group(0)
    branch = body[body.index("if (count >= COUNT_BITS'(T_CODE3_MIN))"):]
    lowest = re.search(r"\n(\s*)return 2'd\d;", branch)
    changed = branch.replace(lowest.group(0), f"\n{lowest.group(1)}if (count >= COUNT_BITS'(T_CODE1_MIN)) return 2'd1;"
                             f"\n{lowest.group(1)}return 2'd0;")
    (rtl / "dll_ctrl.sv").write_text(source.replace(branch, changed))
    assert rtl_table(tmp_path)[False][:2] == (0, 131)
