import pytest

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

def test_cosim_sequence_in_order(cases):
    figures = cosim_figures(text(cases, "logic_cosim_good.log"))
    assert figures["clk_en_rise"] == pytest.approx(210.106e-9)
    assert figures["freeze_max"] == 0
    assert cosim_faults(figures) == []


def test_cosim_swapped_run_and_clk_en(cases):
    figures = cosim_figures(text(cases, "logic_cosim_good.log"))
    figures["run_rise"], figures["clk_en_rise"] = figures["clk_en_rise"], figures["run_rise"]
    faults = cosim_faults(figures)
    assert any("clk_en rose -1.00 cycles after run" in fault for fault in faults)
    assert any("same edge" in fault for fault in faults)


def test_cosim_band_after_preset(cases):
    figures = cosim_figures(text(cases, "logic_cosim_good.log"))
    figures["band_rise"] = figures["preset_fall"] + SYSTEM_PERIOD
    assert cosim_faults(figures) == ["band set after preset fell"]


@pytest.mark.parametrize("cycles", [32, 128])
def test_cosim_lock_wait_off_by_two(cases, cycles):
    figures = cosim_figures(text(cases, "logic_cosim_good.log"))
    figures["lock_rise"] = figures["dn_wide_fall"] + cycles * SYSTEM_PERIOD
    assert len(cosim_faults(figures)) == 1


def test_cosim_slow_start(cases):
    figures = cosim_figures(text(cases, "logic_cosim_good.log"))
    for name in ("band_rise", "preset_fall", "run_rise", "clk_en_rise"):
        figures[name] += 10 * SYSTEM_PERIOD
    assert len(cosim_faults(figures)) == 1


@pytest.mark.parametrize("name", ["logic_cosim_no_lock.log", "logic_cosim_nan.log"])
def test_cosim_missing_figure_fails(cases, name):
    with pytest.raises(BenchError):
        cosim_figures(text(cases, name))


def test_cosim_range_code_after_clock(cases):
    figures = cosim_figures(text(cases, "logic_cosim_good.log"))
    figures["rng1_fall"] = figures["clk_en_rise"] + SYSTEM_PERIOD
    assert cosim_faults(figures) == ["rng1 did not fall to range code 1 between reset release and clk_en"]


@pytest.mark.parametrize("name, value", [("rng0_min", 0.0), ("rng2_max", 1.8), ("strobe_max", 1.8)])
def test_cosim_range_code_held(cases, name, value):
    figures = cosim_figures(text(cases, "logic_cosim_good.log"))
    figures[name] = value
    assert len(cosim_faults(figures)) == 1
