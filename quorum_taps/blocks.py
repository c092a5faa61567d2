"""Block decks of the model bench and the loop parameters read from them."""

import math
import os
import re
import select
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
# CI runs the benches side by side, so each bench keeps to one ngspice process at a time.
WORKERS = 1

# Each point runs from its own operating point. Once the cells switch, the bias nodes settle
# over 5 to 30 ns, slowest in the 2T band at low VC, so each point is fitted at two lengths and
# runs on until the two fits agree.
POINT_FIRST = {0: 30e-9, 1: 35e-9}
POINT_MORE = {0: 10e-9, 1: 15e-9}
POINT_LONGEST = {0: 50e-9, 1: 65e-9}
POINT_AGREE = 3e-12
# At ff the line solves far more easily at a 20 ps step than at 50 ps, so points there cost
# less in all although they take more time points.
POINT_STEP = {"ff": 20e-12}
POINT_STEP_DEFAULT = 50e-12
# A settling that has run four of its time constants within the record is taken at once.
SETTLED_SPANS = 4
FILL_TIME = 8e-9
START_EDGES = 4
SETTLE_RMS = 4e-12
# curve search: the first step down from VDD, the most points one curve may take, and the
# widest pair of points, in grid steps, that may bracket a target
FIRST_STEP = 4
MOST_POINTS = 7
BRACKET_SPAN = 2
MARGIN_STEPS = 2
# A curve runs far enough past lock that a start-up leaving it has overshot by at least this
# share of its start error, unless the curve has flattened out before that. A step that adds
# less than FLAT_SHARE of the rise across lock counts as flat.
MARGIN_SHARE = 0.15
MARGIN_LEAST = 10e-12
FLAT_SHARE = 0.2
# lag step across lock, and the stop search below the curve
LAG_RECORD = 50e-9
LAG_MORE = 25e-9
LAG_LONGEST = 125e-9
STOP_STEP = 0.05
STOP_DWELL = 8e-9
# detector: comparison period and the leads swept for the window flags
COMPARE_PERIOD = 2.5e-9
WINDOW_LEADS = np.arange(20e-12, 100e-12, 7e-12)
LEAD_EDGES = 5
# transistor loop of the agreement bench: shortest run, the steps it is lengthened by, longest
AGREE_FIRST = 80e-9
AGREE_MORE = 20e-9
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



class Session:
    """ngspice in pipe mode, driven one group of commands at a time, so that the script can pick
    the next point from the last one and step a source during a paused run."""

    def __init__(self, deck, timeout_s):
        self.deck = deck
        self.log = open(deck.with_suffix(".log"), "w")
        self.notes_path = deck.with_suffix(".err")
        self.notes = open(self.notes_path, "w")
        self.deadline = time.monotonic() + timeout_s
        self.timeout_s = timeout_s
        self.count = 0
        self.time = 0.0
        self.started = False
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", deck.name],
                cwd=deck.parent,
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=self.notes,
            )
        except FileNotFoundError:
            self.close_files()
            raise BlockError("ngspice not found") from None
        self.buffer = b""
        self.cpu = None

    def close_files(self):
        self.log.close()
        self.notes.close()

    def command(self, *lines):
        """Send the lines and wait until ngspice has worked through them; returns its output."""
        self.count += 1
        mark = f"@@done{self.count}"
        text = "\n".join(list(lines) + [f"echo {mark}"]) + "\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail("ngspice ended")
        output = []
        while True:
            newline = self.buffer.find(b"\n")
            if newline >= 0:
                line = self.buffer[:newline].decode(errors="replace")
                self.buffer = self.buffer[newline + 1 :]
                self.log.write(line + "\n")
                if line.strip() == mark:
                    break
                output.append(line)
                continue
            left = self.deadline - time.monotonic()
            if left <= 0:
                self.fail(f"ran past {self.timeout_s} s")
            ready, _, _ = select.select([self.process.stdout], [], [], min(left, 5.0))
            if ready:
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    self.fail("ngspice ended")
                self.buffer += chunk
        self.log.flush()
        self.notes.flush()
        for line in output + self.notes_path.read_text().splitlines():
            if NGSPICE_ERROR.search(line):
                self.fail(line.strip())
        return output

    def run_until(self, stop_time, tmax):
        """Run the transient on to stop_time, from the operating point on the first call."""
        commands = ["delete all", f"stop when time > {stop_time:.6g}"]
        if self.started:
            commands.append("resume")
        else:
            commands.append(f"tran 10p 10u 0 {tmax:.3g}")
            self.started = True
        self.command(*commands)
        self.time = stop_time

    def restart(self):
        """The next run_until starts a new transient from the operating point."""
        self.command("delete all", "destroy all")
        self.started = False
        self.time = 0.0

    def fail(self, reason):
        self.finish(kill=True)
        raise BlockError(f"{self.deck.name}: {reason}, see {self.deck.with_suffix('.log').name}")

    def finish(self, kill=False):
        """End ngspice; returns the CPU seconds it took."""
        if self.cpu is not None:
            return self.cpu
        if kill:
            self.process.kill()
        else:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        _, status, usage = os.wait4(self.process.pid, 0)
        self.log.write(self.buffer.decode(errors="replace") + self.process.stdout.read().decode(errors="replace"))
        self.close_files()
        self.cpu = usage.ru_utime + usage.ru_stime
        return self.cpu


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
    settling rather than wait for it. Returns the settled delay, the amplitude and time constant
    of the settling (from fill), and the rms residual.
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
    # At the fast corner alternate edges still differ by up to 4 ps after the averaging.
    rms = float(np.sqrt(np.mean((d - _exponential(t, final, amplitude, tau)) ** 2)))
    if rms > SETTLE_RMS * 1e12:
        raise MeasurementError(f"settling fit leaves {rms:.1f} ps rms")
    if abs(final - d[-1]) > 0.05 * final:
        raise MeasurementError(
            f"the run ends {abs(final - d[-1]):.0f} ps short of its fitted settled delay"
        )
    return final * 1e-12, amplitude * 1e-12, tau * 1e-9, rms * 1e-12


def fit_lag(times, delays, step_time, start, final, residual=None):
    """Time constant of a one-pole response of the delay to a VC step at step_time, from start
    to final, both known; residual(t) is what is left of the settling that preceded the step."""
    after = times >= step_time
    t = times[after]
    d = delays[after]
    if t.size < 10:
        raise MeasurementError("too few edges after the step")
    if abs(final - start) < 5e-12:
        raise MeasurementError("the step moves the delay by less than 5 ps")
    left = residual(t) if residual is not None else np.zeros(t.size)
    # the response as a share of the step, which a one-pole lag takes as 1 - exp(-t / tau)
    share = (d - left - start) / (final - start)
    x = (t - step_time) * 1e9
    even = 0.5 * (share[1:] + share[:-1])
    middle = 0.5 * (x[1:] + x[:-1])

    def model(u, tau):
        return 1.0 - np.exp(-u / tau)

    try:
        (tau,), _ = curve_fit(model, middle, even, p0=[10.0], bounds=([0.1], [1e4]))
    except (RuntimeError, ValueError) as failure:
        raise MeasurementError(f"lag fit failed: {failure}") from None
    rms = float(np.sqrt(np.mean((even - model(middle, tau)) ** 2))) * abs(final - start)
    if tau > 0.5 * x[-1]:
        raise MeasurementError(f"lag of {tau:.0f} ns is too long for the run")
    return tau * 1e-9, rms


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

def switching(data, vdd, period):
    """True if the last tap still swings by at least VDD differentially over the last three
    periods; a stuck line can still give noise crossings."""
    t = data["time"]
    recent = t > t[-1] - 3 * period
    swing = data["c5p"][recent] - data["c5n"][recent]
    return swing.size > 2 and float(swing.max() - swing.min()) >= vdd


def detector_edges(n_lead, leads):
    """Input edges of the detector deck: n_lead comparisons with the feedback 200 ps late, then
    one comparison for each lead with the reference ahead, then one for each with the feedback
    ahead. Returns the PWL text of ref and fed."""
    start = 2e-9
    ref_times, fed_times = [], []
    for k in range(n_lead):
        ref_times.append(start + k * COMPARE_PERIOD)
        fed_times.append(start + 200e-12 + k * COMPARE_PERIOD)
    k = n_lead
    for sign in (1, -1):
        for lead in leads:
            base = start + k * COMPARE_PERIOD
            ref_times.append(base if sign > 0 else base + lead)
            fed_times.append(base + lead if sign > 0 else base)
            k += 1

    def pwl(times):
        points = ["0 0"]
        for t in times:
            points.append(f"{t * 1e12:.1f}p 0 {(t + 40e-12) * 1e12:.1f}p {{vdd}}")
            points.append(f"{(t + 1e-9) * 1e12:.1f}p {{vdd}} {(t + 1.04e-9) * 1e12:.1f}p 0")
        return "\n+ ".join(points)

    return pwl(ref_times), pwl(fed_times), start + k * COMPARE_PERIOD


def flag_window(data):
    """Window of each flag from the detector record: the lead halfway between the largest
    comparison that left the flag low and the smallest that set it.

    Each comparison pairs an up rise with the dn rise nearest to it, and the flags are read just
    before the next comparison.
    """
    t = data["time"]
    half = 0.5 * float(np.max(data["up"]))
    up = crossings(t, data["up"] - half, 0.0, "rise")
    dn = crossings(t, data["dn"] - half, 0.0, "rise")
    if up.size < 4 or dn.size < 4:
        raise MeasurementError("the detector deck gives too few up and dn pulses")
    errors, reads = [], []
    for rise in up:
        nearest = dn[np.argmin(np.abs(dn - rise))]
        if abs(nearest - rise) < 0.4 * COMPARE_PERIOD:
            errors.append(nearest - rise)
            reads.append(max(rise, nearest) + 0.8 * COMPARE_PERIOD)
    errors, reads = np.array(errors), np.array(reads)
    windows = {}
    for name, sign in (("up_wide", 1), ("dn_wide", -1)):
        side = sign * errors > 5e-12
        flag = np.interp(reads[side], t, data[name]) > half
        leads = sign * errors[side]
        if leads.size < 4:
            raise MeasurementError(f"too few comparisons for the {name} window")
        if flag.all() or not flag.any():
            raise MeasurementError(
                f"{name} is {'set' if flag.all() else 'clear'} over every lead swept"
                f" ({leads.min() * 1e12:.0f} to {leads.max() * 1e12:.0f} ps)"
            )
        clear_top = float(leads[~flag].max())
        set_bottom = float(leads[flag].min())
        if clear_top > set_bottom:
            raise MeasurementError(
                f"{name} is set at {set_bottom * 1e12:.0f} ps but clear at {clear_top * 1e12:.0f} ps"
            )
        windows[name] = 0.5 * (clear_top + set_bottom)
    return windows["up_wide"], windows["dn_wide"]


class LineCurve:
    """Cell delay against VC at one band, code and input frequency, point by point on the
    corner's VC grid, in one ngspice session."""

    def __init__(self, corner, kit, fin, band, code, label="curve"):
        self.corner, self.fin, self.band, self.code = corner, fin, int(band), check_code(code)
        self.grid = vc_grid(corner.vdd)
        self.period = 1.0 / fin
        self.tmax = min(POINT_STEP.get(corner.name, POINT_STEP_DEFAULT), self.period / 50)
        self.points = {}
        self.settling = {}
        self.dead = set()
        self.failed = set()
        self.flat = False
        self.lag = None
        self.lag_step = None
        self.stop = None
        self.stop_vc = None
        self.last = None
        self.name = f"line_band{self.band}_code{self.code}_{fin / 1e6:.0f}mhz_{label}"
        values = {
            "KITCELLS": kit,
            "FIN": f"{fin:g}",
            "BAND": f"{corner.vdd if band else 0:g}",
            "VCSTART": f"{corner.vdd:g}",
        }
        for bit in range(3):
            values[f"RNG{bit}"] = f"{corner.vdd if code > bit else 0:g}"
        self.session = Session(fill("line.spice", corner, f"model_{self.name}.spice", values), DECK_SECONDS)

    def record(self, label):
        path = self.corner.directory / f"{self.name}_{label}.txt"
        self.session.command(f"wrdata {path.name} c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n")
        return path

    def run(self, vc, until, label=""):
        """VC to vc, the transient on to until (from the operating point after a restart);
        returns the record and whether the line still switches."""
        self.session.command(f"alter vvc dc = {vc:.4f}")
        self.session.run_until(until, self.tmax)
        path = self.record(f"{vc:.2f}{label}")
        data = read_wrdata(path, ["c5p", "c5n"])
        return path, switching(data, self.corner.vdd, self.period)

    def point(self, index):
        """Settled delay at one grid point, from its own operating point; None if the line does
        not switch there or its edges do not settle."""
        vc = float(self.grid[index])
        self.session.restart()
        self.last = None
        until = POINT_FIRST[self.band]
        earlier = None
        while True:
            path, live = self.run(vc, until)
            if not live:
                self.dead.add(index)
                self.stopped_at(path, vc)
                return None
            try:
                fitted = settled_delay(*line_delays(path))
            except MeasurementError as failure:
                fitted, reason = None, failure
            if fitted is not None and fitted[2] * SETTLED_SPANS <= until - FILL_TIME:
                break
            if fitted is not None and earlier is not None and abs(fitted[0] - earlier[0]) <= POINT_AGREE:
                break
            if until >= POINT_LONGEST[self.band] - 1e-12:
                if fitted is None:
                    print(f"{self.name}: VC {vc:.2f} V left out, {reason}")
                    self.failed.add(index)
                    return None
                break
            earlier = fitted
            until = min(until + POINT_MORE[self.band], POINT_LONGEST[self.band])
        final, amplitude, tau, _ = fitted
        self.points[index] = final
        self.settling[index] = (amplitude, tau)
        self.last = index
        return final

    def stopped_at(self, path, vc):
        """Stop point from a record in which the line stopped: the longest cell delay it carried
        over the half period, kept if the line stopped higher up than any earlier record."""
        try:
            longest = float(line_delays(path)[1].max())
        except MeasurementError:
            return
        if self.stop_vc is None or vc > self.stop_vc:
            self.stop = longest / (0.5 * self.period)
            self.stop_vc = vc

    def taken(self):
        return len(self.points) + len(self.dead) + len(self.failed)

    def skipped(self, index):
        return index in self.points or index in self.dead or index in self.failed

    def next_index(self, target, beyond=False, span=1):
        """Grid point to run next on the way to the VC where the delay is target: None once two
        points at most span grid steps apart bracket it (or, with beyond, once one point reaches
        past it or the curve has flattened), or when the line cannot get there."""
        measured = sorted(self.points)
        delays = [self.points[k] for k in measured]
        if not measured:
            return len(self.grid) - 1
        if beyond and (max(delays) >= target or self.flat):
            return None
        if min(delays) > target:
            return None
        for lower, upper in zip(measured, measured[1:]):
            if self.points[lower] >= target >= self.points[upper]:
                if upper - lower <= span:
                    return None
                share = (self.points[lower] - target) / (self.points[lower] - self.points[upper])
                guess = int(round(lower + share * (upper - lower)))
                return min(max(guess, lower + 1), upper - 1)

        # every point is still short of the target: head down the grid
        lowest = measured[0]
        if lowest == 0 or (lowest - 1) in self.dead:
            return None
        floor = max([k + 1 for k in self.dead if k < lowest] + [0])
        if floor > 0:
            # the line stopped further down: halve the gap
            return (floor + lowest - 1) // 2
        if len(measured) >= 2:
            second = measured[1]
            slope = (self.points[lowest] - self.points[second]) / (second - lowest)
        else:
            slope = 0.0
        if slope > 0:
            steps = (target - self.points[lowest]) / slope
            guess = lowest - int(math.ceil(steps + 0.5))
        else:
            guess = lowest - FIRST_STEP
        # Past lock the line may stop, so the margin search goes at most two steps at a time.
        # Where even the slope puts the target below the grid, the bottom point settles at once
        # whether this code can reach it at all.
        farthest = MARGIN_STEPS if beyond else FIRST_STEP
        if guess < 0 and not beyond:
            farthest = lowest
        guess = max(min(guess, lowest - 1), lowest - farthest, 0)
        while guess < lowest and self.skipped(guess):
            guess += 1
        return guess if guess < lowest else None

    def search(self, targets, margin, span=1):
        """Points from VDD down until each target delay is bracketed by grid points at most span
        steps apart and one point lies margin past the longest; returns whether every target
        was reached."""
        top = len(self.grid) - 1
        if not self.skipped(top):
            self.point(top)
        if top not in self.points:
            return False
        if not self.skipped(max(0, top - FIRST_STEP)):
            self.point(max(0, top - FIRST_STEP))
        reached = True
        for target in sorted(targets):
            while self.taken() < MOST_POINTS:
                index = self.next_index(target, span=span)
                if index is None or self.skipped(index):
                    break
                self.point(index)
            if not self.brackets(target):
                reached = False
        if reached:
            want = max(targets) + margin
            across = self.rise_across(max(targets))
            while self.taken() < MOST_POINTS:
                index = self.next_index(want, beyond=True)
                if index is None or self.skipped(index):
                    break
                lowest = min(self.points)
                self.point(index)
                if index in self.points and across is not None:
                    rise = (self.points[index] - self.points[lowest]) / (lowest - index)
                    self.flat = rise < FLAT_SHARE * across
        return reached

    def rise_across(self, target):
        """Delay added by one grid step between the points either side of target."""
        measured = sorted(self.points)
        for lower, upper in zip(measured, measured[1:]):
            if self.points[lower] >= target >= self.points[upper]:
                return (self.points[lower] - self.points[upper]) / (upper - lower)
        return None

    def brackets(self, target):
        delays = list(self.points.values())
        return bool(delays) and min(delays) <= target <= max(delays)

    def ends_at_stop(self):
        """Whether the point below the curve found the line stopped, or lost edges so that its
        fit failed just above a point where the line stopped."""
        if not self.points:
            return False
        below = min(self.points) - 1
        return below in self.dead or (below in self.failed and below - 1 in self.dead)

    def row(self):
        """The curve on the full grid, nan below its lowest point."""
        measured = sorted(self.points)
        row = np.full(self.grid.size, np.nan)
        if len(measured) < 2:
            return row
        span = self.grid[measured[0] :]
        row[measured[0] :] = np.interp(
            span, self.grid[measured], [self.points[k] for k in measured]
        )
        return row

    def step_lag(self, target):
        """Lag of the delay after a VC step across target, from the last point run to the
        measured point on the other side, continuing the last point's run."""
        if self.last is None:
            raise BlockError(f"{self.name}: no point to step from")
        start = self.last
        side = self.points[start] >= target
        others = [k for k in self.points if (self.points[k] < target) == side and k != start]
        if not others:
            raise BlockError(f"{self.name}: no measured point across lock for the lag step")
        end = min(others, key=lambda k: abs(k - start))
        step_time = self.session.time
        amplitude, tau = self.settling[start]

        def residual(t):
            return -amplitude * np.exp(-(t - FILL_TIME) / tau)

        until = step_time + LAG_RECORD
        while True:
            path, live = self.run(float(self.grid[end]), until, "_lag")
            if not live:
                raise BlockError(f"{self.name}: the line stopped after the lag step")
            times, delays = line_delays(path)
            try:
                self.lag, _ = fit_lag(
                    times, delays, step_time, self.points[start], self.points[end], residual
                )
                break
            except MeasurementError:
                if until - step_time >= LAG_LONGEST - 1e-12:
                    raise
            until += LAG_MORE
        self.lag_step = (float(self.grid[start]), float(self.grid[end]))
        self.last = None
        return self.lag

    def stop_search(self):
        """Steps VC down from the lowest point until the line stops; sets stop to the longest cell
        delay over the half period that the line carried, or leaves it None if the line still
        switches at the bottom of the grid."""
        lowest = min(self.points)
        vc = float(self.grid[lowest])
        if self.last != lowest:
            self.session.restart()
            self.run(vc, POINT_LONGEST[self.band])
        while vc - STOP_STEP >= self.grid[0] - 1e-9:
            vc -= STOP_STEP
            path, live = self.run(vc, self.session.time + STOP_DWELL, "_stop")
            if not live:
                self.stopped_at(path, vc)
                break
        if self.stop is None:
            self.stop_vc = vc
        self.last = None

    def finish(self):
        return self.session.finish()


def lock_delay(fin, band):
    return (2 if band else 1) / (CELLS * fin)


def measure_curve(
    corner, kit, fin, band, code, targets, lag=False, stop=False, span=1, fallback=None, lock=None
):
    """Search one curve for the target delays, with its margin past the longest, then the lag
    step across lock (the first target unless given) and the stop search, if asked. Where the
    targets are not reached, the search goes on for the fallback targets. Returns the curve and
    whether the targets searched last were reached."""
    curve = LineCurve(corner, kit, fin, band, code)
    lock = targets[0] if lock is None else lock
    try:
        top_delay = curve.point(len(curve.grid) - 1)

        def margin(wanted):
            if top_delay is None:
                return MARGIN_LEAST
            return max(MARGIN_LEAST, MARGIN_SHARE * (max(wanted) - top_delay))

        reached = curve.search(targets, margin(targets), span)
        if not reached and fallback is not None:
            reached = curve.search(fallback, margin(fallback), span)
        if reached and lag:
            if curve.last is None:
                curve.point(min(curve.points))
            curve.step_lag(lock)
        if reached and stop and curve.stop is None:
            curve.stop_search()
    finally:
        curve.cpu = curve.finish()
    return curve, reached


def measure_lag(corner, kit, curve, cpu):
    """The lag step on a curve already measured, in a session of its own."""
    again = LineCurve(corner, kit, curve.fin, curve.band, curve.code, "lag")
    again.points, again.settling = dict(curve.points), dict(curve.settling)
    try:
        again.point(min(curve.points))
        curve.lag = again.step_lag(lock_delay(curve.fin, curve.band))
        curve.lag_step = again.lag_step
    finally:
        cpu[again.name] = again.finish()
    return curve.lag


def blocks_figures(corner, kit):
    """Pump currents, leak, reset pulse, loop capacitor and flag windows from the blocks deck."""
    grid = vc_grid(corner.vdd)
    ref, fed, stop = detector_edges(LEAD_EDGES, WINDOW_LEADS)
    deck = fill(
        "blocks.spice",
        corner,
        "model_blocks.spice",
        {
            "KITCELLS": kit,
            "VCLIST": " ".join(f"{v:g}" for v in grid),
            "CAPLINES": loop_capacitor_lines(),
            "REFPWL": ref,
            "FEDPWL": fed,
            "TDETECT": f"{stop:.4g}",
        },
    )
    log, cpu = run_deck(deck, 600)
    table, reset_pulse, c_loop = parse_blocks(log, grid)
    data = read_wrdata(
        corner.directory / "detector.txt", ["ref", "fed", "up", "dn", "up_wide", "dn_wide"]
    )
    window_up, window_dn = flag_window(data)
    figures = {
        "grid": grid,
        "table": table,
        "reset_pulse": reset_pulse,
        "c_loop": c_loop,
        "leak": largest_leak(grid, table[0][:, 2], corner.vdd),
        "window_up": window_up,
        "window_dn": window_dn,
    }
    return figures, cpu


def loop_parameters(corner, figures, curves, lags, stops, fin=None):
    """LoopParameters from the blocks figures and the measured curves ((band, code) -> LineCurve)."""
    grid = figures["grid"]
    tables = {band: np.full((CODES, grid.size), np.nan) for band in (0, 1)}
    stopped, held = [], []
    for (band, code), curve in curves.items():
        tables[band][code] = curve.row()
        if curve.ends_at_stop():
            stopped.append((band, code))
        elif curve.flat:
            held.append((band, code))
    table = figures["table"]
    parameters = LoopParameters(
        corner=corner.name,
        vdd=corner.vdd,
        vc=grid,
        delay_t=tables[0],
        delay_2t=tables[1],
        i_up_t=table[0][:, 0],
        i_dn_t=table[0][:, 1],
        i_up_2t=table[1][:, 0],
        i_dn_2t=table[1][:, 1],
        c_loop=figures["c_loop"],
        reset_pulse=figures["reset_pulse"],
        leak=figures["leak"],
        lag_t=lags.get(0),
        lag_2t=lags.get(1),
        window_up=figures["window_up"],
        window_dn=figures["window_dn"],
        stop_t=stops.get(0),
        stop_2t=stops.get(1),
        stopped=tuple(stopped),
        held=tuple(held),
    )
    parameters.sources = {"fin": fin}
    return parameters


# The typed-in tables take every code on a coarse grid, interpolated linearly onto the full grid.
TABLE_VC = (0.3, 0.6, 0.9, 1.2)


def table_grid(vdd):
    return np.array(list(TABLE_VC) + [vdd])


def measure_table(corner, kit, fin=SWEEP_FIN, workers=WORKERS, bands=(0, 1)):
    """Every code in both bands at one frequency on the coarse grid, for the typed-in tables, with
    a lag step at code 2 in each band. Returns the tables on the full grid, the curves and the
    CPU seconds of each curve."""
    grid = vc_grid(corner.vdd)
    coarse = table_grid(corner.vdd)
    coarse_index = [int(np.argmin(np.abs(grid - v))) for v in coarse]

    def run(job):
        band, code = job
        curve = LineCurve(corner, kit, fin, band, code, "table")
        try:
            # A point between the ends whose fit fails is left to the interpolation.
            for index in reversed(coarse_index):
                if curve.point(index) is None and index in (coarse_index[0], coarse_index[-1]):
                    raise BlockError(f"{curve.name}: no settled delay at VC {grid[index]:.2f} V")
            # the lag of each band from a step between the two lowest points at code 2
            if code == NOMINAL_CODE:
                lowest, above = coarse_index[0], coarse_index[1]
                curve.step_lag(0.5 * (curve.points[lowest] + curve.points[above]))
        finally:
            curve.cpu = curve.finish()
        return curve

    jobs = [(band, code) for band in bands for code in range(CODES)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        curves = dict(zip(jobs, pool.map(run, jobs)))
    tables = {band: np.array([curves[(band, code)].row() for code in range(CODES)]) for band in bands}
    cpu = {f"table_{band}_{code}": curve.cpu for (band, code), curve in curves.items()}
    return tables, curves, cpu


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
