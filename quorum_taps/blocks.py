"""Block decks of the model bench and the loop parameters read from them."""

import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from .measure import MeasurementError
from .model import (
    CELLS,
    CODES,
    NOMINAL_CODE,
    LoopParameters,
    ModelError,
    bandwidth_ratio,
    check_code,
    currents,
    delay,
    line_gain,
    lock_vc,
)
from .waveform import crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

SWEEP_FIN = 400e6
# After the cells start switching the 2T band's delay settles more slowly (up to about 30 ns at
# low VC at tt), so its points run longer.
POINT_TIME = {0: 35e-9, 1: 70e-9}
# The other codes are measured on a coarse grid, to hold the bench's CPU time, and carried onto
# the full grid as their ratio to code 2.
COARSE_VC = (0.5, 0.9, 1.3)
FILL_TIME = 8e-9
START_EDGES = 4
STEP_TIME = 40e-9
STEP_STOP = 160e-9
STEP_FROM = 1.05
STEP_TO = 0.95
AGREE_STOP = 300e-9

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|^undefined parameter|unable to open input file|^too (few|many) parameters|"
    r"no such variable|measure.*failed",
    re.I,
)


class BlockError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    directory: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                directory=Path(os.environ["SIGNOFF_DIR"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            )
        except KeyError as missing:
            raise BlockError(f"{missing.args[0]} is not set; run through signoff") from None


def coarse_grid(vdd):
    return np.array(list(COARSE_VC) + [vdd])


def vc_grid(vdd):
    """0.3 V to VDD in 0.1 V steps, the last point moved up to VDD."""
    points = []
    vc = 0.3
    while vc < vdd - 0.05:
        points.append(round(vc, 2))
        vc += 0.1
    points.append(vdd)
    return np.array(points)


# deck preparation

def kit_cells(corner):
    """Kit cells that the levels above the leaf blocks use and the netlist does not carry."""
    netlist = corner.netlist.read_text()
    have = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.I | re.M)}
    wanted = set()
    for source in [ROOT / "circuits" / "vcdl.spice", ROOT / "circuits" / "dll.spice"] + sorted(
        TEMPLATES.glob("*.spice")
    ):
        wanted |= {name.lower() for name in re.findall(r"sky130_fd_sc_hd__\w+", source.read_text())}
    missing = sorted(wanted - have)

    if missing and "PDK_ROOT" not in os.environ:
        raise BlockError("PDK_ROOT is not set, so the kit cells cannot be found")
    library = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if missing and not library.exists():
        raise BlockError(f"kit cell library {library} not found")
    text = library.read_text() if missing else ""
    pieces = ["* kit cells used above the leaf blocks"]
    for name in missing:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.I | re.M | re.S)
        if match is None:
            raise BlockError(f"kit cell {name} not in {library}")
        pieces.append(match.group(0))
    path = corner.directory / "model_kit_cells.spice"
    path.write_text("\n".join(pieces) + "\n")
    return path


def loop_capacitor_lines():
    """The loop capacitor and the VC wire load as placed in dll, moved onto the bench's node."""
    lines = []
    for line in (ROOT / "circuits" / "dll.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][0] in "xXcC" and fields[1:3] == ["vc", "vss"]:
            lines.append(" ".join([fields[0] + "_bench", "capnode", "0"] + fields[3:]))
    if not lines:
        raise BlockError("no capacitor from vc to vss in circuits/dll.spice")
    return "\n".join(lines)


def fill(template, corner, name, values):
    text = (TEMPLATES / template).read_text()
    values = dict(values, HEADER=corner.header, NETLIST=corner.netlist, ROOT=ROOT)
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BlockError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    path = corner.directory / name
    path.write_text(text)
    return path


# A line deck at ff took over 25 minutes on a loaded host, so each deck may take most of the
# bench's time limit.
DECK_SECONDS = 3600


def run_deck(deck, timeout_s):
    """Run ngspice in the deck's folder; returns the log text and the CPU seconds it took."""
    # ngspice's notes on stderr can land inside a line echoed on stdout, so the two are kept apart
    log = deck.with_suffix(".log")
    notes = deck.with_suffix(".err")
    with open(log, "w") as output, open(notes, "w") as errors:
        try:
            process = subprocess.Popen(
                ["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=errors
            )
        except FileNotFoundError:
            raise BlockError("ngspice not found") from None

        # wait4 gives this run's own CPU time, which os.times cannot while decks run side by side
        deadline = time.monotonic() + timeout_s
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                raise BlockError(f"{deck.name} ran past {timeout_s} s")
            time.sleep(0.2)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text()
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BlockError(f"{deck.name}: ngspice exited with {code}, see {log.name}")
    for line in (text + notes.read_text()).splitlines():
        if NGSPICE_ERROR.search(line):
            raise BlockError(f"{deck.name}: {line.strip()}")
    return text, cpu


# readers

def differential_rises(data, positive, negative):
    return crossings(data["time"], data[positive] - data[negative], 0.0, "rise")


def line_delays(path):
    """Cell delay of each edge, summed cell by cell from c0 to c5, at the middle of its transit."""
    names = [f"c{k}{side}" for k in range(CELLS + 1) for side in "pn"]
    data = read_wrdata(path, names)
    taps = [differential_rises(data, f"c{k}p", f"c{k}n") for k in range(CELLS + 1)]
    if taps[0].size < 3:
        raise MeasurementError(f"{Path(path).name}: c0 does not switch")
    times, delays = [], []
    for start in taps[0]:
        edge = start
        for k in range(1, CELLS + 1):
            later = taps[k][taps[k] > edge]
            if later.size == 0:
                edge = None
                break
            edge = later[0]
        if edge is not None:
            times.append(0.5 * (start + edge))
            delays.append((edge - start) / CELLS)
    if len(delays) < 3:
        raise MeasurementError(f"{Path(path).name}: too few edges through the line")
    return np.array(times), np.array(delays)


def _exponential(t, final, amplitude, tau):
    return final - amplitude * np.exp(-t / tau)


def settled_delay(times, delays, fill=FILL_TIME):
    """Delay that a run from the operating point settles to, from a first-order fit after fill.

    The bias nodes move once the cells switch, and take tens of ns to settle, so we fit the
    settling rather than wait for it. Returns the settled delay, the time constant and the rms
    residual.
    """
    # The first edges through an empty line come out early or late, and at the slow corner they
    # reach past the fill time, so they are dropped by count as well.
    keep = times > fill
    keep[:START_EDGES] = False
    if np.count_nonzero(keep) < 7:
        raise MeasurementError("fewer than seven edges to fit the settling")

    # At the fast corner alternate edges differ by a few ps, so neighbouring edges are averaged.
    # The fit is made in ns and ps, so that every parameter is of order one.
    t = 0.5 * (times[keep][1:] + times[keep][:-1] - 2 * fill) * 1e9
    d = 0.5 * (delays[keep][1:] + delays[keep][:-1]) * 1e12
    # A time constant longer than the record would let noise on a nearly settled point
    # extrapolate far, so it is capped at the record.
    span = float(t[-1])
    p0 = [d[-1], d[-1] - d[0], min(10.0, 0.5 * span)]
    try:
        (final, amplitude, tau), _ = curve_fit(
            _exponential, t, d, p0=p0, bounds=([0, -1e4, 0.3], [1e4, 1e4, span])
        )
    except (RuntimeError, ValueError) as failure:
        raise MeasurementError(f"settling fit failed: {failure}") from None
    rms = float(np.sqrt(np.mean((d - _exponential(t, final, amplitude, tau)) ** 2)))
    if rms > 2.0:
        raise MeasurementError(f"settling fit leaves {rms:.1f} ps rms")
    if abs(final - d[-1]) > 0.05 * final:
        raise MeasurementError(
            f"the run ends {abs(final - d[-1]):.0f} ps short of its fitted settled delay"
        )
    return final * 1e-12, tau * 1e-9, rms * 1e-12


def fit_lag(times, delays, step_time):
    """Time constant of a first-order fit to the delay after a VC step at step_time."""
    before = delays[times < step_time]
    if before.size < 2:
        raise MeasurementError("no delay before the step")
    start = float(np.mean(before[-2:])) * 1e12
    after = times >= step_time
    t = (times[after] - step_time) * 1e9
    d = delays[after] * 1e12
    if t.size < 10:
        raise MeasurementError("too few edges after the step")
    if abs(d[-1] - start) < 5:
        raise MeasurementError("the step moves the delay by less than 5 ps")

    def model(x, final, tau):
        return final + (start - final) * np.exp(-x / tau)

    try:
        (final, tau), _ = curve_fit(model, t, d, p0=[d[-1], 10.0], bounds=([0, 0.1], [1e4, 1e4]))
    except (RuntimeError, ValueError) as failure:
        raise MeasurementError(f"lag fit failed: {failure}") from None
    if tau > 0.5 * t[-1]:
        raise MeasurementError(f"lag of {tau:.0f} ns is too long for the run")
    return tau * 1e-9


def largest_leak(grid, leak, vdd):
    """Leakage of largest size, with its sign, over the usable range 0.3 V to VDD - 0.4 V."""
    usable = np.asarray(leak)[np.asarray(grid) <= vdd - 0.4 + 1e-9]
    if usable.size == 0:
        raise MeasurementError("no leakage figure inside the usable control range")
    return float(usable[np.argmax(np.abs(usable))])


VALUE = r"([-+0-9.eE]+)"


def parse_blocks(log, grid):
    currents = {0: {}, 1: {}}
    for band, vc, i_up, i_dn, leak in re.findall(
        rf"^pump (\d) {VALUE} {VALUE} {VALUE} {VALUE}\s*$", log, re.M
    ):
        currents[int(band)][round(float(vc), 3)] = (float(i_up), float(i_dn), float(leak))
    table = {}
    for band in (0, 1):
        rows = []
        for vc in grid:
            key = round(float(vc), 3)
            if key not in currents[band]:
                raise MeasurementError(f"no pump figure at VC = {vc} V, band {band}")
            rows.append(currents[band][key])
        table[band] = np.array(rows)

    pulse = re.search(rf"^reset_pulse {VALUE} {VALUE}\s*$", log, re.M)
    cap = re.search(rf"^c_loop {VALUE}\s*$", log, re.M)
    if pulse is None or cap is None:
        raise MeasurementError("reset pulse or loop capacitor not printed")
    reset_pulse = float(pulse.group(1))
    if not 20e-12 < reset_pulse < 1e-9:
        raise MeasurementError(f"reset pulse of {reset_pulse:.3e} s")
    return table, reset_pulse, float(cap.group(1))


# the whole measurement

def line_deck(corner, kit, fin, band, code, grid, lag_step):
    values = {
        "KITCELLS": kit,
        "BAND": f"{corner.vdd if band else 0:g}",
        "CODE": code,
        "INDEX": f"{band}_{code}",
        "FIN": f"{fin:g}",
        "VCLIST": " ".join(f"{v:g}" for v in grid),
        "TPOINT": f"{POINT_TIME[band]:g}",
        "TMAX": f"{min(50e-12, 1 / fin / 50):.3g}",
        "TSTEP": f"{STEP_TIME:g}",
        "TLAG": f"{STEP_STOP:g}",
        "VCFROM": STEP_FROM,
        "VCTO": STEP_TO,
        "LAGSTEP": 1 if lag_step else 0,
    }
    return fill("line.spice", corner, f"model_line_band{band}_code{code}.spice", values)


def read_curve(corner, band, code, grid):
    fits = []
    for k in range(grid.size):
        times, values = line_delays(corner.directory / f"line_band{band}_{code}_{k}.txt")
        fits.append(settled_delay(times, values))
    return np.array([fit[0] for fit in fits]), [fit[1] for fit in fits]


def carry_onto_grid(grid, nominal, coarse, coarse_delays):
    """A coarse curve carried onto the full grid as its ratio to the nominal curve, the ratio
    held outside the coarse points."""
    ratio = np.asarray(coarse_delays) / np.interp(coarse, grid, nominal)
    return nominal * np.interp(grid, coarse, ratio)


def measure(corner, fin=SWEEP_FIN, plan=None, workers=2):
    """Run the block decks at this corner; returns LoopParameters and each deck's CPU seconds.

    plan maps each band to the codes measured besides code 2, which is measured on the full grid
    in every band named; None measures every code in both bands. The other codes run on the
    coarse grid, and curves not measured are left as nan rows. The lag step runs in the T band at
    code 2, so that band always runs.
    """
    if plan is None:
        plan = {band: range(CODES) for band in (0, 1)}
    plan = {band: sorted(set(codes) | {NOMINAL_CODE}) for band, codes in plan.items()}
    plan.setdefault(0, [NOMINAL_CODE])
    for band, codes in plan.items():
        if band not in (0, 1):
            raise BlockError(f"no band {band}")
        for code in codes:
            check_code(code)
    grid = vc_grid(corner.vdd)
    coarse = coarse_grid(corner.vdd)
    kit = kit_cells(corner)

    decks = {}
    for band, codes in sorted(plan.items()):
        for code in codes:
            nominal = code == NOMINAL_CODE
            points = grid if nominal else coarse
            decks[f"line_{band}_{code}"] = line_deck(
                corner, kit, fin, band, code, points, lag_step=nominal and band == 0
            )
    decks["blocks"] = fill(
        "blocks.spice",
        corner,
        "model_blocks.spice",
        {
            "KITCELLS": kit,
            "VCLIST": " ".join(f"{v:g}" for v in grid),
            "CAPLINES": loop_capacitor_lines(),
        },
    )

    # the long code-2 decks go first, so that the two workers finish together
    order = sorted(decks, key=lambda name: not name.endswith(f"_{NOMINAL_CODE}"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {
            name: pool.submit(run_deck, decks[name], 300 if name == "blocks" else DECK_SECONDS)
            for name in order
        }
        results = {name: job.result() for name, job in jobs.items()}
    blocks_log = results["blocks"][0]
    cpu = {name: result[1] for name, result in results.items()}

    curves = {band: np.full((CODES, grid.size), np.nan) for band in (0, 1)}
    settling = {}
    for band, codes in plan.items():
        curves[band][NOMINAL_CODE], settling[band] = read_curve(corner, band, NOMINAL_CODE, grid)
        for code in codes:
            if code == NOMINAL_CODE:
                continue
            coarse_delays, _ = read_curve(corner, band, code, coarse)
            curves[band][code] = carry_onto_grid(
                grid, curves[band][NOMINAL_CODE], coarse, coarse_delays
            )
    times, values = line_delays(corner.directory / "line_step.txt")
    lag = fit_lag(times, values, STEP_TIME)
    table, reset_pulse, c_loop = parse_blocks(blocks_log, grid)

    leak = largest_leak(grid, table[0][:, 2], corner.vdd)

    parameters = LoopParameters(
        corner=corner.name,
        vdd=corner.vdd,
        vc=grid,
        delay_t=curves[0],
        delay_2t=curves[1],
        i_up_t=table[0][:, 0],
        i_dn_t=table[0][:, 1],
        i_up_2t=table[1][:, 0],
        i_dn_2t=table[1][:, 1],
        c_loop=c_loop,
        reset_pulse=reset_pulse,
        leak=leak,
        lag=lag,
    )
    parameters.sources = {
        "sweep_fin": fin,
        "coarse_vc": coarse.tolist(),
        "settling_t": settling.get(0),
        "settling_2t": settling.get(1),
    }
    return parameters, cpu


def add_code(corner, parameters, band, code):
    """Measure one more code on the coarse grid and carry it into parameters; returns CPU s."""
    table = parameters.delay_2t if band else parameters.delay_t
    if np.all(np.isnan(table[NOMINAL_CODE])):
        raise BlockError(f"band {band} has no code-2 curve to carry code {code} on")
    coarse = coarse_grid(corner.vdd)
    fin = parameters.sources.get("sweep_fin", SWEEP_FIN)
    deck = line_deck(corner, kit_cells(corner), fin, band, code, coarse, lag_step=False)
    _, cpu = run_deck(deck, DECK_SECONDS)
    coarse_delays, _ = read_curve(corner, band, code, coarse)
    table[code] = carry_onto_grid(parameters.vc, table[NOMINAL_CODE], coarse, coarse_delays)
    parameters.check()
    return cpu


# random jitter estimate

def integrated_charge(frequency, density, window, low):
    """Variance of the charge a current noise of one-sided density (A^2/Hz) delivers in a window."""
    keep = frequency >= low
    f = frequency[keep]
    weight = (np.sin(np.pi * f * window) / (np.pi * f)) ** 2
    return float(np.trapezoid(density[keep] * weight, f))


def read_noise(path, column):
    # the reader names the first column time; here it is frequency
    data = read_wrdata(path, [column])
    f = data["time"]
    v = data[column]
    if f.size < 10 or not np.all(np.isfinite(v)) or np.any(v < 0):
        raise MeasurementError(f"{Path(path).name}: garbled noise spectrum")
    return f, v


def jitter(corner, parameters, fin_hz=800e6, band=True, code=NOMINAL_CODE):
    """Random jitter estimate at fin_hz from .noise at the lock point; seconds rms by source."""
    vc = lock_vc(parameters, fin_hz, band, code)
    if vc is None:
        raise ModelError(f"the line does not reach lock at {fin_hz / 1e6:.0f} MHz in this band")
    kit = kit_cells(corner)
    deck = fill(
        "noise.spice",
        corner,
        "model_noise.spice",
        {
            "KITCELLS": kit,
            "VCLOCK": f"{vc:.4f}",
            "CODE": code,
            "BAND": corner.vdd if band else 0,
            "AUX": 0 if band else corner.vdd,
        },
    )
    log, cpu = run_deck(deck, 300)
    stage = re.search(rf"^stage_current {VALUE} {VALUE}\s*$", log, re.M)
    pump = re.search(rf"^pump_current {VALUE} {VALUE}\s*$", log, re.M)
    if stage is None or pump is None:
        raise MeasurementError("noise deck printed no operating currents")
    i_stage = [float(stage.group(1)), float(stage.group(2))]
    i_pump = [float(pump.group(1)), float(pump.group(2))]
    if min(i_stage + i_pump) <= 0:
        raise MeasurementError(f"stage or pump current not positive: {i_stage}, {i_pump}")

    compare_ratio = 0.5 if band else 1.0
    gain_cell = line_gain(parameters, vc, band, code) / CELLS
    cell = delay(parameters, vc, band, code)
    low = fin_hz / 20

    # cells: each stage charges its node for about half a cell delay
    stage_variance = 0.0
    stages = (("noise_stage1.txt", i_stage[0], 10e3), ("noise_stage2.txt", i_stage[1], 2e3))
    for name, current, sense in stages:
        f, v = read_noise(corner.directory / name, "onoise_spectrum")
        density = (v / sense) ** 2
        stage_variance += integrated_charge(f, density, 0.5 * cell, low) / current**2
    cells = math.sqrt(CELLS * stage_variance)

    # Bias generator, common to every cell. The noise at vbn is referred to VC with the DC gain,
    # because the cell gates filter vbn and VC alike, and referring with the gain at each
    # frequency would undo that filtering.
    f, v_in = read_noise(corner.directory / "noise_bias.txt", "inoise_spectrum")
    _, v_out = read_noise(corner.directory / "noise_bias.txt", "onoise_spectrum")
    if v_in[0] <= 0:
        raise MeasurementError("noise_bias.txt: no input-referred noise at the lowest frequency")
    gain_dc = v_out[0] / v_in[0]
    keep = (f >= low) & (f <= 0.5 * fin_hz)
    bias = CELLS * gain_cell * math.sqrt(float(np.trapezoid(v_out[keep] ** 2, f[keep]))) / gain_dc

    # pump: charge noise during the reset pulse, filtered by the loop
    charge = 0.0
    for name in ("noise_pump_up.txt", "noise_pump_dn.txt"):
        f, v = read_noise(corner.directory / name, "onoise_spectrum")
        charge += integrated_charge(f, (v / 1e3) ** 2, parameters.reset_pulse, low)
    up, down = currents(parameters, vc, band)
    gain = 0.5 * (up + down) * CELLS * gain_cell / parameters.c_loop
    if not 0 < gain < 2:
        raise ModelError(f"loop gain {gain:.3f} at the jitter point")
    per_compare = CELLS * gain_cell * math.sqrt(charge) / parameters.c_loop
    pump_jitter = per_compare / math.sqrt(1 - (1 - gain) ** 2)

    return {"cells": cells, "bias": bias, "pump": pump_jitter}, vc, cpu


def edge_bandwidth(parameters, fin_hz, band, code):
    """Bandwidth over input frequency at the lock point, None where the line cannot lock."""
    vc = lock_vc(parameters, fin_hz, band, code)
    if vc is None:
        return None
    up, down = currents(parameters, vc, band)
    gain = max(up, down) * line_gain(parameters, vc, band, code) / parameters.c_loop
    return bandwidth_ratio(gain, 0.5 if band else 1.0)
