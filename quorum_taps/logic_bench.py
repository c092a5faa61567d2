"""Logic bench: lint, the cocotb cases around the model, the Icarus reset test and the d_cosim check."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/dll_sync.sv", "rtl/dll_ctrl.sv"]
COSIM_RTL = RTL + ["rtl/dll_ctrl_cosim.sv"]
SEED = 1
MINUTES = 20

# d_cosim sequence, in system cycles of 20 ns
SYSTEM_PERIOD = 20e-9
COSIM_FIGURES = ("reset_release", "band_rise", "strobe_rise", "vc_high_rise", "preset_fall", "clk_en_rise",
                 "run_rise", "dn_wide_fall", "lock_rise", "freeze_max", "rng1_fall", "rng0_min", "rng2_max",
                 "strobe_run_max", "swap_max")
COSIM_START_LIMIT = 12
FILL_CYCLES = 2
# two synchroniser flops and one comparator strobe period
HOLD_READ_LIMIT = 6
LOCK_CYCLES = 64


class BenchError(Exception):
    pass


def run(command, log, cwd=ROOT, env=None):
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=MINUTES * 60)
        except FileNotFoundError as error:
            raise BenchError(f"{command[0]} is not installed") from error
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{command[0]} ran past {MINUTES} minutes") from error
    return done.returncode, Path(log).read_text(errors="replace")


# lint and synthesis

def lint_problems(verilator_log, verilator_status, yosys_log, yosys_status):
    problems = [line.strip() for line in verilator_log.splitlines() if line.startswith(("%Warning", "%Error"))]
    if verilator_status and not problems:
        problems.append(f"verilator exited with {verilator_status}")
    problems += [line.strip() for line in yosys_log.splitlines() if re.match(r"\s*(Warning|ERROR)\b", line)]
    if yosys_status and not any("ERROR" in line for line in problems):
        problems.append(f"yosys exited with {yosys_status}")
    if not yosys_status and not re.search(r"(?m)^\s*Number of cells:?\s+\d+|^\s+\d+\s+cells$", yosys_log):
        problems.append("yosys printed no cell count, so synthesis did not finish")
    return problems


def lint(folder):
    problems = []
    for top, files in (("dll_ctrl", RTL), ("dll_ctrl_cosim", COSIM_RTL)):
        status, text = run(["verilator", "--lint-only", "-Wall", "--top-module", top, *files],
                           folder / f"verilator_{top}.log")
        script = f"read_slang {' '.join(files)} --top {top}; synth -top {top}; stat"
        yosys_status, yosys_text = run(["yosys", "-p", script], folder / f"yosys_{top}.log")
        problems += [f"{top}: {problem}" for problem in lint_problems(text, status, yosys_text, yosys_status)]
    return problems


# cocotb cases

def case_failures(results_xml, checks_jsonl):
    """{case: [failed check names]} from cocotb's results and the checks that each case wrote.

    A case that failed without a failed check of its own (an exception, a time-out), or that wrote
    no check at all, counts once.
    """
    try:
        tree = ElementTree.parse(results_xml)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cocotb results unreadable: {error}") from error
    cases = tree.getroot().iter("testcase")
    verdicts = {}
    for case in cases:
        name = case.get("name")
        if not name:
            raise BenchError("a testcase in the cocotb results has no name")
        verdicts[name] = case.find("failure") is None and case.find("error") is None
    if not verdicts:
        raise BenchError("the cocotb results hold no testcase")

    failed = {name: [] for name in verdicts}
    recorded = set()
    try:
        lines = Path(checks_jsonl).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no check records: {error}") from error
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
            case, check, ok = entry["case"], entry["check"], entry["ok"]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"check record {number} unreadable: {line[:80]!r}") from error
        if not isinstance(ok, bool):
            raise BenchError(f"check record {number} has ok = {ok!r}")
        recorded.add(case)
        if not ok:
            failed.setdefault(case, []).append(check)
    for name, passed in verdicts.items():
        if name not in recorded:
            failed[name].append("ended with an error" if not passed else "recorded no checks")
        elif not passed and not failed[name]:
            failed[name].append("ended with an error")
    return {name: checks for name, checks in failed.items() if checks}


def run_cases(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[ROOT / name for name in RTL], hdl_toplevel="dll_ctrl", build_dir=build,
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    checks = folder / "checks.jsonl"
    checks.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    # cocotb hands this interpreter's path to the simulator's Python
    for place in (ROOT, ROOT / "tests" / "logic"):
        if str(place) not in sys.path:
            sys.path.insert(0, str(place))
    environment = {
        "PYTHONDONTWRITEBYTECODE": "1",
        "LOGIC_CHECKS": str(checks),
        "COCOTB_ANSI_OUTPUT": "0",
    }
    runner.test(test_module="bench", hdl_toplevel="dll_ctrl", build_dir=build, test_dir=folder, seed=SEED,
                extra_env=environment, results_xml=str(results), log_file=folder / "cases.log")
    return case_failures(results, checks)


# reset test

def unknown_outputs(text):
    found = re.findall(r"(?m)^unknown_outputs = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} unknown_outputs lines, not one")
    return int(found[0])


def reset_test(folder):
    image = folder / "reset_tb.vvp"
    status, _ = run(["iverilog", "-g2012", "-o", str(image), "tests/logic/reset_tb.sv", *RTL],
                    folder / "reset_build.log")
    if status:
        raise BenchError(f"iverilog could not build the reset test (see {folder / 'reset_build.log'})")
    status, text = run(["vvp", "-n", str(image)], folder / "reset.log")
    if status:
        raise BenchError(f"the reset test exited with {status}")
    return unknown_outputs(text)


# d_cosim check

def cosim_figures(text):
    figures = {}
    for name in COSIM_FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise BenchError(f"the d_cosim deck printed {name} {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise BenchError(f"the d_cosim deck printed {name} = {found[0]}")
    return figures


def cosim_faults(figures):
    """The start-up order seen on the d_cosim outputs, against the sequencer's steps."""
    cycle = SYSTEM_PERIOD
    faults = []
    start = figures["band_rise"] - figures["reset_release"]
    if start > COSIM_START_LIMIT * cycle:
        faults.append(f"band set {start / cycle:.1f} cycles after reset release")
    if not figures["band_rise"] <= figures["strobe_rise"] < figures["preset_fall"]:
        faults.append("no comparator strobe between the band setting and the fall of preset")
    read = (figures["preset_fall"] - figures["vc_high_rise"]) / cycle
    if not 2 <= read <= HOLD_READ_LIMIT:
        faults.append(f"preset fell {read:.1f} cycles after vc_high rose")
    if abs(figures["clk_en_rise"] - figures["preset_fall"]) > 0.1 * cycle:
        faults.append("clk_en and preset did not move on the same edge")
    fill = (figures["run_rise"] - figures["clk_en_rise"]) / cycle
    if not FILL_CYCLES - 0.1 <= fill <= FILL_CYCLES + 0.1:
        faults.append(f"run rose {fill:.2f} cycles after clk_en")
    if figures["freeze_max"] > 0.9:
        faults.append("freeze rose with the prescaled clock running")
    if not figures["reset_release"] < figures["rng1_fall"] < figures["clk_en_rise"]:
        faults.append("rng1 did not fall to range code 1 between reset release and clk_en")
    if figures["rng0_min"] < 0.9 or figures["rng2_max"] > 0.9:
        faults.append("rng0 or rng2 did not hold range code 1")
    if figures["strobe_run_max"] > 0.9:
        faults.append("vc_strobe rose with the clock running and the range override set")
    if figures["swap_max"] > 0.9:
        faults.append("swap rose with no harmonic disagreement or lock timeout")
    wait = (figures["lock_rise"] - figures["dn_wide_fall"]) / cycle
    if not LOCK_CYCLES <= wait <= LOCK_CYCLES + 4:
        faults.append(f"lock {wait:.1f} cycles after the flags cleared")
    return faults


def cosim_check(folder):
    deck = (ROOT / "tests" / "logic" / "cosim_check.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "cosim_check.spice").write_text(deck)
    status, text = run(["ngspice", "-b", "cosim_check.spice"], folder / "cosim.log", cwd=folder)
    if status or re.search(r"(?m)^\s*(Error|ERROR)\b", text):
        raise BenchError(f"ngspice failed on the d_cosim deck (see {folder / 'cosim.log'})")
    return cosim_faults(cosim_figures(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    if folder.exists() and "SIGNOFF_DIR" not in os.environ:
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        misses = {}
        problems = lint(folder)
        if problems:
            misses["lint"] = problems
        misses.update(run_cases(folder))
        cosim = cosim_check(folder)
        if cosim:
            misses["cosim_sequence"] = cosim
        unknown = reset_test(folder)
    except BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    for case, checks in misses.items():
        for check in checks:
            print(f"miss: {case}: {check}")
    print(f"failures = {sum(len(checks) for checks in misses.values())}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
