"""Self-checking cases for dll_ctrl, with its loops closed around the phase-domain model."""

import json
import os
import re
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from quorum_taps.agree import control_code, edge_code
from quorum_taps.model import ModelError, delay, design_parameters, lock_vc
from quorum_taps.startup import StartupLoop, shaped_parameters

CELLS = 5
SYSTEM_PERIOD_PS = 20000
# The prescaled edges are replayed one step late, which is only a fixed delay on the count.
PRESC_DELAY_PS = 25000
LOCK_DEADLINE = 700
# the specification's lock tolerance, tighter than the flag windows (38 to 87 ps)
LOCKED_ERROR_S = 25e-12
MULTIPLE_TOLERANCE = 0.03

# the count from which a fresh start picks the 2T band, read from the RTL
RTL = Path(__file__).resolve().parents[2] / "rtl" / "dll_ctrl.sv"
COUNT_2T = int(re.search(r"localparam int COUNT_2T\s*=\s*(\d+);", RTL.read_text()).group(1))
LOCK_TIMEOUT = int(re.search(r"parameter int LOCK_TIMEOUT\s*=\s*(\d+)", RTL.read_text()).group(1))

CTRL, STATUS, COUNT, RANGE = 0x0, 0x4, 0x8, 0xC
ENABLE, OVERRIDE, OVERRIDE_2T, RESTART, RANGE_OVERRIDE = 0x1, 0x2, 0x4, 0x8, 0x10
# comparator trips from the ladder, as fractions of VDD
HIGH_TRIP = 27 / 36
LOW_TRIP = 7 / 36
HOLD_DEFAULT = 16
FILL_CYCLES = 2
# input pulses through the gate before run, so that the first pulse into a line at rest is never counted
FILL_PULSES = 8

CONTROLS = ("clk_en", "preset", "run", "band", "freeze", "locked", "swap")
OUTPUTS = CONTROLS + ("rng", "vc_strobe", "band_fail", "lock_fail", "ref_lost")


def record(entries):
    path = os.environ.get("LOGIC_CHECKS")
    if path:
        with open(path, "a") as stream:
            for entry in entries:
                stream.write(json.dumps(entry) + "\n")


def typed_figures(name, corner):
    """The model's typed-in figures for a corner; a corner without them fails the case by name."""
    try:
        return design_parameters(corner)
    except ModelError as error:
        record([{"case": name, "check": "typed-in figures", "ok": False, "detail": str(error)}])
        raise


class Harness:
    def __init__(self, dut, name, fin_hz, corner="tt", ppm=0.0, parameters=None):
        self.dut = dut
        self.name = name
        self.fin = fin_hz
        self.parameters = typed_figures(name, corner) if parameters is None else parameters
        self.loop = StartupLoop(self.parameters, fin_hz)
        # release phase of every start, in input periods after an input edge, and a hook at run
        self.release_phase = None
        self.on_run = None
        self.period_ps = round(SYSTEM_PERIOD_PS * (1.0 + ppm * 1e-6))
        self.checks = []
        self.samples = []
        self.unknown = set()
        self.force_slip = 0
        self.force_harm = 0
        self.force_vc_low = 0
        self.origin_ps = 0
        self.last_fall = 0.0
        self.presc_queue = []
        self.presc_ready = Event()
        self.actions = []
        self.clock = None
        self.presc_task = None
        self.vc_high = 0
        self.vc_low = 0
        self.strobe_was = 0

    # time and set-up

    def now(self):
        return (get_sim_time("ps") - self.origin_ps) * 1e-12

    async def start(self):
        dut = self.dut
        for name in ("up_wide", "dn_wide", "slip", "harm", "vc_high", "vc_low", "presc_clk", "psel", "penable",
                     "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0
        self.origin_ps = get_sim_time("ps")
        self.clock = Clock(dut.clk, self.period_ps, unit="ps")
        self.clock.start(start_high=False)
        self.presc_task = cocotb.start_soon(self._presc())
        for _ in range(3):
            await self.step()
        dut.rst_n.value = 1

    def finish(self):
        self.check_order()
        short = [f"{start['filled']} at {start['time'] * 1e9:.0f} ns" for start in self.loop.starts
                 if start["filled"] < FILL_PULSES]
        self.check("line filled before run", not short, "; ".join(short[:3]))
        self.check("outputs known", not self.unknown, ", ".join(sorted(self.unknown)))
        trace = os.environ.get("LOGIC_TRACE")
        if trace:
            with open(Path(trace) / f"{self.name}.jsonl", "w") as stream:
                for sample in self.samples:
                    stream.write(json.dumps({key: (bool(value) if isinstance(value, np.bool_) else value)
                                             for key, value in sample.items()}) + "\n")
        self.clock.stop()
        self.presc_task.cancel()
        self.dut.presc_clk.value = 0
        record(self.checks)
        failed = [f"{entry['check']} ({entry['detail']})" for entry in self.checks if not entry["ok"]]
        assert not failed, f"{self.name}: " + "; ".join(failed)

    def check(self, name, ok, detail=""):
        self.checks.append({"case": self.name, "check": name, "ok": bool(ok), "detail": str(detail)})
        if not ok:
            self.dut._log.warning("%s: %s failed (%s)", self.name, name, detail)
        return bool(ok)

    # one system cycle

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknown.add(name)
            return 0
        return int(value)

    def schedule(self, delay_s, action):
        """Run action at model time now + delay_s, between system clock edges."""
        self.actions.append((self.now() + delay_s, action))
        self.actions.sort(key=lambda entry: entry[0])

    def advance(self, t):
        while self.actions and self.actions[0][0] <= t:
            when, action = self.actions.pop(0)
            self.loop.advance(when)
            action()
        self.loop.advance(t)

    async def step(self):
        await RisingEdge(self.dut.clk)
        self.advance(self.now())
        await FallingEdge(self.dut.clk)
        t = self.now()
        sample = {name: self.read(name) for name in OUTPUTS}
        before = self.samples[-1] if self.samples else None
        if sample["clk_en"] and before is not None and not before["clk_en"] and self.release_phase is not None:
            # FILL is fixed, so the release time is known when the clock opens
            # The model takes the controls from the rising edge, where the RTL moves them.
            self.loop.release_at(self.loop.time_s + FILL_CYCLES * self.period_ps * 1e-12, self.release_phase)
        if sample["run"] and before is not None and not before["run"] and self.on_run is not None:
            self.on_run()
        for name in CONTROLS:
            setattr(self.loop, name, bool(sample[name]))
        sample["code"] = {0: 0, 1: 1, 3: 2, 7: 3}.get(sample["rng"], -1)
        if sample["code"] >= 0:
            self.loop.code = sample["code"]
        self.advance(t)

        # comparators latch VC on the strobe's rising edge and hold until the next one
        if sample["vc_strobe"] and not self.strobe_was:
            vdd = self.parameters.vdd
            self.vc_high = int(self.loop.vc > HIGH_TRIP * vdd and not self.force_vc_low)
            self.vc_low = int(self.loop.vc < LOW_TRIP * vdd)
        self.strobe_was = sample["vc_strobe"]
        self.force_vc_low = max(0, self.force_vc_low - 1)
        self.dut.vc_high.value = self.vc_high
        self.dut.vc_low.value = self.vc_low

        slip = self.loop.slip or self.force_slip > 0
        harm = self.loop.harm != (self.force_harm > 0)
        self.force_slip = max(0, self.force_slip - 1)
        self.force_harm = max(0, self.force_harm - 1)
        self.dut.up_wide.value = int(self.loop.up_wide)
        self.dut.dn_wide.value = int(self.loop.dn_wide)
        self.dut.slip.value = int(slip)
        self.dut.harm.value = int(harm)

        edges = self.loop.prescaled_edges(self.last_fall, t)
        self.last_fall = t
        if len(edges):
            self.presc_queue.extend(edges)
            self.presc_ready.set()

        sample.update(t=t, vc=self.loop.vc, error=self.loop.error_s, up_wide=self.loop.up_wide,
                      dn_wide=self.loop.dn_wide, slip=slip, harm=harm, gate=self.loop.freeze,
                      vc_high=self.vc_high, starts=len(self.loop.starts))
        self.samples.append(sample)
        return sample

    async def _presc(self):
        dut = self.dut
        while True:
            if not self.presc_queue:
                self.presc_ready.clear()
                await self.presc_ready.wait()
                continue
            edge = self.presc_queue.pop(0)
            high_ps = max(1, round(4e12 / self.fin)) if self.fin > 0 else 1000
            wait_ps = round(edge * 1e12) + PRESC_DELAY_PS + self.origin_ps - get_sim_time("ps")
            if wait_ps > 0:
                await Timer(wait_ps, unit="ps")
            dut.presc_clk.value = 1
            await Timer(high_ps, unit="ps")
            dut.presc_clk.value = 0

    async def cycles(self, count):
        for _ in range(count):
            await self.step()
        return self.samples[-1]

    async def until(self, condition, limit):
        """Cycles until condition(sample) holds, or None after limit cycles."""
        for n in range(1, limit + 1):
            if condition(await self.step()):
                return n
        return None

    # register bus

    async def write(self, address, data):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await self.step()
        dut.penable.value = 1
        await self.step()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read_register(self, address):
        self.dut.paddr.value = address
        await self.step()
        value = self.dut.prdata.value
        if not value.is_resolvable:
            self.unknown.add("prdata")
            return None
        return int(value)

    # stimulus

    def set_frequency(self, fin_hz):
        self.fin = fin_hz
        self.loop.set_frequency(fin_hz)

    # checks on the loop

    def multiple(self):
        """Line delay in input periods at the model's VC."""
        last = self.samples[-1]
        return CELLS * delay(self.parameters, self.loop.vc, bool(last["band"]), last["code"]) * self.fin

    def check_true_lock(self, label, band):
        sample = self.samples[-1]
        wanted = 2 if band else 1
        self.check(f"{label} band", sample["band"] == band, f"band {sample['band']}, expected {band}")
        self.check(f"{label} error", abs(sample["error"]) <= LOCKED_ERROR_S,
                   f"{sample['error'] * 1e12:.1f} ps at the last comparison")
        multiple = self.multiple()
        self.check(f"{label} multiple", abs(multiple - wanted) <= MULTIPLE_TOLERANCE * wanted,
                   f"line delay {multiple:.3f} periods, expected {wanted}")

    async def expect_restart(self, label, limit):
        """Every restart gates the clock first, whether or not the loop had locked."""
        cycles = await self.until(lambda s: not s["clk_en"], limit)
        self.check(label, cycles is not None, f"clk_en still high {limit} cycles later")
        return cycles

    async def expect_lock(self, label, band, limit=LOCK_DEADLINE, hold=50):
        cycles = await self.until(lambda s: s["locked"], limit)
        detail = f"after {cycles} cycles" if cycles else f"no lock within {limit} cycles"
        if not self.check(f"{label} locked", cycles is not None, detail):
            return None
        self.check_true_lock(label, band)
        dropped = await self.until(lambda s: not s["locked"], hold)
        self.check(f"{label} held", dropped is None, f"lock dropped after {dropped} cycles")
        return cycles

    def check_order(self):
        faults = []
        setting = None
        for index in range(1, len(self.samples)):
            before, after = self.samples[index - 1], self.samples[index]
            gated = not before["clk_en"] and not after["clk_en"]
            opened = after["clk_en"] and not before["clk_en"]
            when = f"{after['t'] * 1e9:.0f} ns"
            if before["band"] != after["band"] and not gated:
                faults.append(f"band moved with clk_en high at {when}")
            if before["rng"] != after["rng"] and not gated:
                faults.append(f"rng moved with clk_en high at {when}")
            if after["code"] < 0:
                faults.append(f"rng {after['rng']:03b} is not a thermometer code at {when}")
            if after["vc_strobe"] and after["locked"]:
                faults.append(f"vc_strobe high in lock at {when}")
            if before["run"] and not after["run"] and not gated:
                faults.append(f"run fell with clk_en high at {when}")
            if after["preset"] and not before["preset"] and not gated:
                faults.append(f"preset rose with clk_en high at {when}")
            if before["preset"] and not after["preset"] and not (opened or (gated and after["ref_lost"])):
                faults.append(f"preset fell without the clock opening at {when}")
            if opened and (not before["preset"] or after["preset"] or after["run"]):
                faults.append(f"clk_en rose without preset falling on the same edge, or with run high, at {when}")
            if opened and not before["vc_high"]:
                faults.append(f"clk_en rose without a high VC reading at {when}")
            if after["run"] and not before["run"]:
                filled = self.samples[max(0, index - FILL_CYCLES):index]
                if len(filled) < FILL_CYCLES or not all(s["clk_en"] and not s["preset"] for s in filled):
                    faults.append(f"run rose less than {FILL_CYCLES} cycles after clk_en at {when}")
            if after["run"] and after["preset"]:
                faults.append(f"run and preset both high at {when}")
            if after["freeze"] and after["clk_en"]:
                faults.append(f"freeze with clk_en high at {when}")
            if before["swap"] != after["swap"] and not gated and not (after["locked"] and not after["swap"]):
                faults.append(f"swap moved with clk_en high at {when}")
            if opened:
                if after["swap"] and setting is not None and setting != (after["band"], after["code"]):
                    faults.append(f"swap kept across a band or code change at {when}")
                setting = (after["band"], after["code"])
        self.check("order", not faults, "; ".join(faults[:3]))


async def begin(dut, name, fin_hz, corner="tt", ppm=0.0, parameters=None):
    harness = Harness(dut, name, fin_hz, corner, ppm, parameters)
    await harness.start()
    return harness


def ever(harness, name, start=0):
    return any(sample[name] for sample in harness.samples[start:])


def held(samples, condition, cycles=2):
    run = 0
    for sample in samples:
        run = run + 1 if condition(sample) else 0
        if run >= cycles:
            return True
    return False


# lock at the band edges and around the band split

async def lock_case(dut, name, fin_hz, band, ppm=0.0):
    h = await begin(dut, name, fin_hz, ppm=ppm)
    await h.expect_lock("lock", band)
    count = await h.read_register(COUNT)
    expected = fin_hz / 8 * 128 * h.period_ps * 1e-12
    h.check("count", count is not None and abs(count - expected) <= 1.5, f"{count}, expected {expected:.1f}")
    h.check("no band_fail", not ever(h, "band_fail"))
    h.check("no lock_fail", not ever(h, "lock_fail"))
    h.finish()


@cocotb.test()
async def lock_400(dut):
    await lock_case(dut, "lock_400", 400e6, 0)


@cocotb.test()
async def lock_546(dut):
    await lock_case(dut, "lock_546", 546e6, 0)


@cocotb.test()
async def lock_555(dut):
    await lock_case(dut, "lock_555", 555e6, 0)


@cocotb.test()
async def lock_565(dut):
    await lock_case(dut, "lock_565", 565e6, 1)


@cocotb.test()
async def lock_574(dut):
    await lock_case(dut, "lock_574", 574e6, 1)


@cocotb.test()
async def lock_800(dut):
    await lock_case(dut, "lock_800", 800e6, 1)


# band edges with the system clock 100 ppm off

@cocotb.test()
async def lock_400_system_fast(dut):
    await lock_case(dut, "lock_400_system_fast", 400e6, 0, ppm=-100)


@cocotb.test()
async def lock_400_system_slow(dut):
    await lock_case(dut, "lock_400_system_slow", 400e6, 0, ppm=100)


@cocotb.test()
async def lock_800_system_fast(dut):
    await lock_case(dut, "lock_800_system_fast", 800e6, 1, ppm=-100)


@cocotb.test()
async def lock_800_system_slow(dut):
    await lock_case(dut, "lock_800_system_slow", 800e6, 1, ppm=100)


# inputs outside 400 to 800 MHz, where calibration cannot succeed

async def out_of_range_case(dut, name, fin_hz):
    h = await begin(dut, name, fin_hz)
    raised = await h.until(lambda s: s["band_fail"], 300)
    h.check("band_fail", raised is not None, "band_fail not raised within 300 cycles")
    await h.cycles(300)
    h.check("band_fail held", all(s["band_fail"] for s in h.samples[-300:]))
    h.check("clock gated", not ever(h, "clk_en"))
    h.check("detector held", not ever(h, "run"))
    h.check("no lock", not ever(h, "locked"))
    h.check("no ref_lost", not ever(h, "ref_lost"), "edges were counted")
    status = await h.read_register(STATUS)
    h.check("status", status is not None and status & 0x1F == 0x04, f"STATUS {status}")
    h.finish()


@cocotb.test()
async def out_of_range_300(dut):
    await out_of_range_case(dut, "out_of_range_300", 300e6)


@cocotb.test()
async def out_of_range_1000(dut):
    await out_of_range_case(dut, "out_of_range_1000", 1000e6)


# loss of reference

@cocotb.test()
async def reference_loss(dut):
    # After the stop the last feedback edge sets dn_wide, and the fast gate holds the pump until
    # the control block restarts the loop.
    h = await begin(dut, "reference_loss", 480e6)
    await h.expect_lock("lock", 0)
    vc_before = h.loop.vc
    stopped = len(h.samples)
    h.set_frequency(0)
    restart = await h.until(lambda s: not s["locked"], 20)
    h.check("restart", restart is not None, "still locked 20 cycles after the stop")
    drift = max((abs(s["vc"] - vc_before) for s in h.samples[stopped:-1]), default=0.0)
    h.check("VC held until the restart", drift < 0.01, f"VC moved {drift * 1e3:.1f} mV from {vc_before:.3f} V")
    frozen = await h.until(lambda s: s["freeze"] and s["ref_lost"], 20)
    h.check("freeze and flag", frozen is not None, "freeze and ref_lost not both raised within 20 cycles")
    h.check("clock gated", not h.samples[-1]["clk_en"])
    await h.cycles(100)
    h.check("held while lost", all(s["freeze"] and s["ref_lost"] for s in h.samples[-100:]))
    h.set_frequency(480e6)
    back = await h.until(lambda s: not s["freeze"] and not s["ref_lost"], 16)
    h.check("released", back is not None, "freeze or ref_lost still high 16 cycles after edges returned")
    await h.expect_lock("relock", 0)
    h.finish()


async def missing_pulse_case(dut, name, fin_hz, band):
    # One lost input pulse sets a window flag for a few nanoseconds. The gate stops the pump only
    # while the flag is set, so the loop stays locked and keeps tracking.
    h = await begin(dut, name, fin_hz)
    await h.expect_lock("lock", band, hold=10)
    h.loop.drop_input_pulse()
    dropped = len(h.samples)
    gated = len(h.loop.gated)
    await h.cycles(100)
    after = h.samples[dropped:]
    h.check("lock kept", all(s["locked"] and s["clk_en"] for s in after))
    spans = h.loop.gated[gated:]
    h.check("pump stopped", len(spans) > 0, "the lost pulse never stopped the pump")
    h.check("pump running", spans and all(end is not None and end - start < 20e-9 for start, end in spans)
            and not h.loop.freeze, "; ".join(f"{start * 1e9:.1f} to {end * 1e9 if end else 0:.1f} ns"
                                          for start, end in spans))
    h.check_true_lock("tracking", band)
    h.finish()


@cocotb.test()
async def missing_pulse_480(dut):
    await missing_pulse_case(dut, "missing_pulse_480", 480e6, 0)


@cocotb.test()
async def missing_pulse_800(dut):
    await missing_pulse_case(dut, "missing_pulse_800", 800e6, 1)


@cocotb.test()
async def reference_gap_50ns(dut):
    h = await begin(dut, "reference_gap_50ns", 560e6)
    await h.expect_lock("lock", 0)
    h.set_frequency(0)
    restart_from = len(h.samples)
    h.schedule(50e-9, lambda: h.set_frequency(560e6))
    await h.expect_restart("restart", 10)
    await h.expect_lock("relock", 0)
    h.check("no ref_lost", not ever(h, "ref_lost", restart_from), "a 50 ns gap is not a lost reference")
    h.finish()


# frequency changes while locked

@cocotb.test()
async def frequency_555_to_600(dut):
    h = await begin(dut, "frequency_555_to_600", 555e6)
    await h.expect_lock("lock", 0)
    h.set_frequency(600e6)
    await h.expect_restart("restart", 140)
    await h.expect_lock("relock", 1)
    h.check("no band_fail", not ever(h, "band_fail"))
    h.finish()


@cocotb.test()
async def frequency_565_to_480(dut):
    h = await begin(dut, "frequency_565_to_480", 565e6)
    await h.expect_lock("lock", 1)
    h.set_frequency(480e6)
    moved = await h.until(lambda s: not s["band"], LOCK_DEADLINE)
    h.check("band to T", moved is not None, f"band still 2T {LOCK_DEADLINE} cycles after the change")
    await h.expect_lock("relock", 0)
    h.check("no band_fail", not ever(h, "band_fail"))
    h.finish()


@cocotb.test()
async def hysteresis_555_to_570(dut):
    # 570 MHz counts as 2T at a fresh start, but a T-band lock inside the overlap must be kept.
    h = await begin(dut, "hysteresis_555_to_570", 555e6)
    await h.expect_lock("lock", 0)
    h.set_frequency(570e6)
    moved_at = len(h.samples)
    await h.cycles(400)
    h.check("lock kept", all(s["locked"] and s["clk_en"] for s in h.samples[moved_at:]))
    h.check("band kept", not ever(h, "band", moved_at))
    count = await h.read_register(COUNT)
    h.check("count in overlap", count is not None and 180 <= count <= 185, f"{count}")
    h.finish()


@cocotb.test()
async def frequency_780_to_850(dut):
    h = await begin(dut, "frequency_780_to_850", 780e6)
    await h.expect_lock("lock", 1)
    h.set_frequency(850e6)
    await h.expect_restart("restart", 140)
    raised = await h.until(lambda s: s["band_fail"], 300)
    h.check("band_fail", raised is not None, "band_fail not raised within 300 cycles of the restart")
    settled = len(h.samples)
    await h.cycles(200)
    h.check("stays gated", not ever(h, "clk_en", settled) and not ever(h, "locked", settled))
    h.finish()


# lost pairing

@cocotb.test()
async def lost_pairing_locked_800(dut):
    h = await begin(dut, "lost_pairing_locked_800", 800e6)
    await h.expect_lock("lock", 1)
    h.loop.drop_feedback_edge()
    await h.expect_restart("restart", 10)
    await h.expect_lock("relock", 1)
    h.finish()


async def drop_edge_while_acquiring(h, wait=5):
    """Index of the sample where the clock opened, with one feedback edge lost a few cycles later."""
    opened = await h.until(lambda s: s["clk_en"], LOCK_DEADLINE)
    h.check("clock opened", opened is not None)
    start = len(h.samples) - 1
    await h.cycles(wait)
    h.loop.drop_feedback_edge()
    return start


@cocotb.test()
async def lost_pairing_acquiring_800(dut):
    # The edge is lost before lock, where the window flags cannot restart the loop and only the
    # lock timeout clears the stuck state. The timeout hands over to a comparator reading, and
    # lock_fail is kept for a search that can go no further, because a lost pairing is a normal
    # event and must not end as a failed calibration.
    h = await begin(dut, "lost_pairing_acquiring_800", 800e6)
    await drop_edge_while_acquiring(h)
    await h.cycles(150)
    # VC stops where the pump runs out of headroom, which lies past a comparator trip but not
    # always within 50 mV of the rail.
    vdd = h.parameters.vdd
    stuck = h.samples[-1]
    past_trip = stuck["vc"] > HIGH_TRIP * vdd or stuck["vc"] < LOW_TRIP * vdd
    still = max(abs(s["vc"] - stuck["vc"]) for s in h.samples[-20:]) < 1e-3
    constant = max(abs(s["error"] - stuck["error"]) for s in h.samples[-20:]) < 5e-12
    h.check("stuck state", past_trip and still and constant and stuck["up_wide"] != stuck["dn_wide"],
            f"VC {stuck['vc']:.3f} V, error {stuck['error'] * 1e12:.0f} ps")
    read = await h.until(lambda s: s["vc_strobe"] and s["clk_en"], 300)
    h.check("reading taken", read is not None, "no comparator reading after the lock timeout")
    await h.expect_lock("relock", 1, limit=SEARCH_DEADLINE)
    h.check("no lock_fail", not ever(h, "lock_fail"))
    h.finish()


async def lost_edge_case(h, code):
    """A feedback divider edge lost in a 2T lock at 546 MHz, where the line can reach D = T, at a
    code held by the override. The loop must be back in a true 2T lock within two restarts."""
    await h.cycles(3)
    h.check("reachable", code is not None, "no 2T code reaches 546 MHz in the model")
    code = 0 if code is None else code
    await h.write(CTRL, ENABLE | OVERRIDE | OVERRIDE_2T | RANGE_OVERRIDE | code << 5 | HOLD_DEFAULT << 8)
    await h.expect_lock("lock", 1)
    starts = len(h.loop.starts)
    h.loop.drop_feedback_edge()
    dropped_at = len(h.samples)
    await h.expect_restart("restart", 400)
    after = h.samples[dropped_at:-1]
    flagged = held(after, lambda s: s["up_wide"] or s["dn_wide"])
    wrong = held(after, lambda s: s["harm"] != s["band"])
    h.dut._log.info("%s: restarted by %s", h.name, "the harmonic check" if wrong and not flagged
                    else "a held window flag")
    await h.expect_lock("relock", 1, limit=2000)
    restarts = len(h.loop.starts) - starts
    h.check("within two restarts", restarts <= 2, f"{restarts} starts before the lock")


@cocotb.test()
async def harmonic_546_fast_corner(dut):
    # fast-corner line at 546 MHz in the 2T band, which only the override selects there
    h = await begin(dut, "harmonic_546_fast_corner", 546e6, corner="ff")
    await lost_edge_case(h, edge_code(h.parameters, 546e6, True))
    h.finish()


@cocotb.test()
async def harmonic_546_short_line(dut):
    # the same on a line stretched from the tt figures to 0.40 T at VDD, as DR35 takes at ff
    parameters = shaped_parameters(design_parameters("tt"), 546e6, True, 2, 0.40, gain=SWEEP_GAIN)
    h = await begin(dut, "harmonic_546_short_line", 546e6, parameters=parameters)
    await lost_edge_case(h, 2)
    h.finish()


@cocotb.test()
async def harmonic_forced(dut):
    # A wrong harmonic sample for one cycle is ignored, and for three cycles restarts the loop.
    h = await begin(dut, "harmonic_forced", 480e6)
    await h.expect_lock("lock", 0)
    h.force_harm = 1
    await h.cycles(10)
    h.check("one cycle ignored", all(s["locked"] for s in h.samples[-10:]))
    h.force_harm = 3
    await h.expect_restart("restart", 8)
    opened = await h.until(lambda s: s["clk_en"], LOCK_DEADLINE)
    h.check("other reading next", opened is not None and h.samples[-1]["swap"], "swap low at the next start")
    await h.expect_lock("relock", 0)
    h.check("swap cleared at lock", not h.samples[-1]["swap"])
    h.finish()


# swap

@cocotb.test()
async def swap_rules(dut):
    # A harmonic restart takes the other reading at the next start if band and code stay, and a
    # lock or a new band or code clears it. At 800 MHz every 2T code is longer than T at VDD, so the
    # other reading pairs wrongly and the loop needs one more restart before it locks.
    h = await begin(dut, "swap_rules", 800e6)
    first = edge_code(h.parameters, 800e6, True)
    second = next(code for code in (first + 1, first - 1)
                  if 0 <= code < 4 and lock_vc(h.parameters, 800e6, True, code) is not None)
    await h.cycles(3)
    await h.write(CTRL, ENABLE | RANGE_OVERRIDE | first << 5 | HOLD_DEFAULT << 8)
    await h.expect_lock("lock", 1)

    async def harmonic_restart(label, change=None):
        h.force_harm = 3
        await h.expect_restart(f"{label} restart", 8)
        if change is not None:
            await change()
        opened = await h.until(lambda s: s["clk_en"], LOCK_DEADLINE)
        h.check(f"{label} opened", opened is not None)
        return h.samples[-1]

    start = await harmonic_restart("same setting")
    h.check("other reading at the same setting",
            start["swap"] and position(start["band"], start["code"]) == position(1, first),
            f"swap {start['swap']} at {position(start['band'], start['code'])}")
    await h.expect_lock("relock", 1, limit=2000)
    h.check("cleared at lock", not h.samples[-1]["swap"])

    start = await harmonic_restart("new code", lambda: h.write(CTRL, ENABLE | RANGE_OVERRIDE | second << 5
                                                              | HOLD_DEFAULT << 8))
    h.check("cleared on a new code", not start["swap"] and start["code"] == second,
            f"swap {start['swap']} at code {start['code']}")
    await h.expect_lock("lock at the new code", 1, limit=2000)

    async def new_band():
        h.set_frequency(480e6)

    start = await harmonic_restart("new band", new_band)
    h.check("cleared on a new band", not start["swap"] and not start["band"],
            f"swap {start['swap']} in band {start['band']}")
    await h.expect_lock("lock in the T band", 0, limit=2000)
    h.finish()


# preset hold

async def hold_length(h, control):
    """System cycles from the first strobe of HOLD to the clock opening, after a written restart."""
    await h.write(CTRL, control | RESTART)
    gated = await h.until(lambda s: not s["clk_en"], 10)
    h.check("restart", gated is not None)
    begun = len(h.samples)
    opened = await h.until(lambda s: s["clk_en"], 600)
    if opened is None:
        return None
    strobes = [i for i in range(begun, len(h.samples)) if h.samples[i]["vc_strobe"]]
    return len(h.samples) - 1 - strobes[0] if strobes else None


@cocotb.test()
async def hold_minimum(dut):
    # VC reads high at the first strobe, so HOLD lasts the written minimum, rounded up to the next
    # of its readings, which come every 4 cycles.
    h = await begin(dut, "hold_minimum", 480e6)
    await h.cycles(3)
    for hold in (40, 0):
        cycles = await hold_length(h, ENABLE | OVERRIDE | hold << 8)
        h.check(f"hold {hold}", cycles is not None and hold <= cycles <= hold + 4,
                f"{cycles} cycles from the first strobe to the clock opening")
        await h.expect_lock(f"lock after hold {hold}", 0, hold=5)
    h.finish()


@cocotb.test()
async def hold_waits_for_vc_high(dut):
    # The comparator reads low for 150 cycles of HOLD: the clock stays gated and opens within two
    # readings of VC reading high. Held low past the lock timeout, HOLD raises lock_fail and waits on.
    h = await begin(dut, "hold_waits_for_vc_high", 480e6)
    await h.cycles(3)
    control = ENABLE | OVERRIDE | HOLD_DEFAULT << 8
    for label, low_cycles in (("short", 150), ("past timeout", 400)):
        h.force_vc_low = 10 ** 6
        await h.write(CTRL, control | RESTART)
        gated = await h.until(lambda s: not s["clk_en"], 10)
        h.check(f"{label} restart", gated is not None)
        begun = len(h.samples)
        await h.cycles(low_cycles)
        h.check(f"{label} gated while VC reads low", not ever(h, "clk_en", begun))
        entered = next((i for i in range(begun, len(h.samples)) if h.samples[i]["vc_strobe"]), None)
        raised = next((i for i in range(begun, len(h.samples)) if h.samples[i]["lock_fail"]), None)
        waited = None if entered is None or raised is None else raised - entered
        if low_cycles < LOCK_TIMEOUT:
            h.check(f"{label} no lock_fail", raised is None, f"lock_fail after {waited} cycles of HOLD")
        else:
            h.check(f"{label} lock_fail", waited is not None and LOCK_TIMEOUT <= waited <= LOCK_TIMEOUT + 2,
                    f"lock_fail after {waited} cycles of HOLD")
        h.force_vc_low = 0
        opened = await h.until(lambda s: s["clk_en"], 20)
        h.check(f"{label} opened on the reading", opened is not None and opened <= 8,
                f"clock opened {opened} cycles after VC read high")
        await h.expect_lock(f"{label} lock", 0, hold=5)
        h.check(f"{label} lock_fail cleared", not h.samples[-1]["lock_fail"])
    h.finish()


# slip

@cocotb.test()
async def slip_while_acquiring(dut):
    # The model raises slip only together with a held window flag, so the bench pulses the slip
    # input for one cycle during acquisition, where the flags alone never restart the loop.
    h = await begin(dut, "slip_while_acquiring", 480e6)
    opened = await h.until(lambda s: s["clk_en"], LOCK_DEADLINE)
    h.check("clock opened", opened is not None)
    await h.cycles(3)
    h.force_slip = 1
    await h.expect_restart("restart", 5)
    await h.expect_lock("relock", 0)
    h.finish()


# band changes and the register block

@cocotb.test()
async def band_change_order(dut):
    h = await begin(dut, "band_change_order", 480e6)
    await h.expect_lock("lock", 0)
    h.set_frequency(700e6)
    await h.expect_restart("restart", 140)
    await h.expect_lock("relock", 1)

    await h.write(CTRL, ENABLE | OVERRIDE | HOLD_DEFAULT << 8)
    await h.cycles(50)
    h.check("override waits for restart", all(s["band"] and s["locked"] for s in h.samples[-50:]))
    await h.write(CTRL, ENABLE | OVERRIDE | RESTART | HOLD_DEFAULT << 8)
    moved = await h.until(lambda s: not s["band"], 10)
    h.check("override on restart", moved is not None, "band not moved to T within 10 cycles of restart")

    await h.write(CTRL, ENABLE | RESTART | HOLD_DEFAULT << 8)
    await h.expect_lock("measured again", 1)
    h.finish()


@cocotb.test()
async def register_enable(dut):
    h = await begin(dut, "register_enable", 400e6)
    ctrl = await h.read_register(CTRL)
    h.check("CTRL reset value", ctrl == ENABLE | HOLD_DEFAULT << 8, f"CTRL {ctrl}")
    await h.expect_lock("lock", 0)
    status = await h.read_register(STATUS)
    h.check("STATUS in lock", status is not None and status & 0x1F == 0x01, f"STATUS {status}")

    await h.write(CTRL, HOLD_DEFAULT << 8)
    await h.cycles(3)
    last = h.samples[-1]
    h.check("disabled", not last["clk_en"] and not last["run"] and last["preset"] and not last["locked"])
    await h.write(CTRL, ENABLE | HOLD_DEFAULT << 8)
    await h.expect_lock("relock", 0)
    h.finish()


# range code

SEARCH_DEADLINE = 6000


def position(band, code):
    return f"{'2T' if band else 'T'}{code}"


def expected_setting(parameters, fin_hz):
    """Band and code that the search must end at: the band the count picks, the model's edge_code
    in it, and the 2T band where the T band cannot reach 546 MHz and up."""
    count = fin_hz / 8 * 128 * SYSTEM_PERIOD_PS * 1e-12
    band = count >= COUNT_2T
    code = edge_code(parameters, fin_hz, band)
    if code is None and not band and fin_hz >= 546e6:
        band = True
        code = edge_code(parameters, fin_hz, band)
    return int(band), code


async def corner_lock_case(dut, name, fin_hz, corner):
    h = await begin(dut, name, fin_hz, corner)
    band, code = expected_setting(h.parameters, fin_hz)
    h.check("reachable", code is not None, f"no code reaches {fin_hz / 1e6:.0f} MHz in the model")
    await h.expect_lock("lock", band, limit=SEARCH_DEADLINE)
    h.check("no lock_fail", not h.samples[-1]["lock_fail"])
    status = await h.read_register(STATUS)
    last = h.samples[-1]
    found = position(last["band"], last["code"])
    wanted = position(band, code) if code is not None else "none"
    h.check("setting", found == wanted, f"{found}, the model's edge_code gives {wanted}")
    h.check("status code", status is not None and (status >> 6) & 3 == last["code"] and not status & 0x20,
            f"STATUS {status}, code {last['code']}")
    h.dut._log.info("%s: %s at %s after %d cycles", name, "locked" if last["locked"] else "not locked", found,
                    len(h.samples))
    h.finish()


def add_corner_cases():
    for corner in ("tt", "ss", "ff"):
        for mhz in (400, 480, 546, 574, 800):
            name = f"range_{mhz}_{corner}"

            async def case(dut, name=name, mhz=mhz, corner=corner):
                await corner_lock_case(dut, name, mhz * 1e6, corner)

            case.__name__ = case.__qualname__ = name
            globals()[name] = cocotb.test()(case)


add_corner_cases()


@cocotb.test()
async def range_initial_code(dut):
    h = await begin(dut, "range_initial_code", 480e6)
    opened = await h.until(lambda s: s["clk_en"], LOCK_DEADLINE)
    h.check("clock opened", opened is not None)
    h.check("table code", h.samples[-1]["code"] == control_code(480e6, False), f"code {h.samples[-1]['code']}")
    h.finish()


@cocotb.test()
async def range_override(dut):
    h = await begin(dut, "range_override", 480e6)
    await h.cycles(3)
    await h.write(CTRL, ENABLE | RANGE_OVERRIDE | 3 << 5 | HOLD_DEFAULT << 8)
    await h.cycles(1500)
    h.check("code forced", all(s["code"] == 3 for s in h.samples[-1000:]))
    h.check("no search strobe", not any(s["vc_strobe"] and s["clk_en"] for s in h.samples))
    h.finish()


@cocotb.test()
async def range_lost_pairing(dut):
    # A lost edge in the T band only slips one cycle, so the pairing is lost in the 2T band, at
    # 700 MHz where the table starts at code 2. The stuck VC reads as a step up to 2T3, which a
    # single reading would take. The restart clears the lost pairing, so no second reading comes.
    h = await begin(dut, "range_lost_pairing", 700e6)
    opened = await drop_edge_while_acquiring(h)
    code = h.samples[opened]["code"]
    read = await h.until(lambda s: s["vc_strobe"] and s["clk_en"], 600)
    if h.check("reading taken", read is not None, "no comparator reading after the lock timeout"):
        await h.cycles(3)
        high, low = int(h.dut.vc_high.value), int(h.dut.vc_low.value)
        open_step = (high and code < 3) or (low and code > 0)
        h.check("reading towards an open position", high != low and open_step,
                f"vc_high {high}, vc_low {low} at 2T band code {code}")
        h.dut._log.info("range_lost_pairing: reading vc_high %d vc_low %d at code %d", high, low, code)
    await h.expect_lock("relock", 1, limit=2000)
    h.check("code held", all(s["code"] == code for s in h.samples[opened:]), f"code moved from {code}")
    search = await h.read_register(RANGE)
    h.check("search cleared", search is not None and (search >> 16) & 0x1FF == 0, f"RANGE {search}")
    h.finish()


@cocotb.test()
async def range_overshoot(dut):
    # Two cycles into ACQUIRE, with the pairing built, VC is moved 10% past the lock point, as
    # after an overshoot. The loop must lock before the timeout, so no search strobe comes in the
    # 420 cycles that follow, which reach well past the timeout's strobe.
    h = await begin(dut, "range_overshoot", 480e6)
    code = control_code(480e6, False)
    past = lock_vc(h.parameters, 480e6, False, code, offset=0.1 / 480e6)
    h.check("past point", past is not None, "the line cannot reach 1.1 T at the table's code")
    opened = await h.until(lambda s: s["run"], LOCK_DEADLINE)
    h.check("acquiring", opened is not None)
    await h.cycles(2)
    h.check("paired", h.loop.pairing() == 1, f"first comparison paired {h.loop.pairing()} periods apart")
    h.loop.vc = h.loop.vc_line = past
    jumped = len(h.samples)
    await h.cycles(420)
    after = h.samples[jumped:]
    locked_at = next((i for i, s in enumerate(after) if s["locked"]), None)
    h.check("locked", locked_at is not None,
            f"locked {locked_at} cycles after the jump" if locked_at is not None else "no lock within 420 cycles")
    h.check("no search strobe", not any(s["vc_strobe"] and s["clk_en"] for s in after))
    h.check("no restart", all(s["clk_en"] for s in after))
    h.check("code held", all(s["code"] == code for s in after), "code moved")
    if h.samples[-1]["locked"]:
        h.check_true_lock("lock", 0)
    h.finish()


@cocotb.test()
async def restart_clears_search(dut):
    # 250 MHz in the T band reaches no code, so the search steps down to T0 and stops there with
    # lock_fail. A restart written during ACQUIRE must start the search again.
    h = await begin(dut, "restart_clears_search", 250e6)
    await h.cycles(3)
    await h.write(CTRL, ENABLE | OVERRIDE | HOLD_DEFAULT << 8)
    stopped = None
    for _ in range(SEARCH_DEADLINE // 50):
        search = await h.read_register(RANGE)
        if search is not None and search >> 24 & 1:
            stopped = search
            break
        await h.cycles(50)
    h.check("search stopped", stopped is not None, "the search never stopped")
    opened = await h.until(lambda s: s["run"], 600)
    h.check("acquiring", opened is not None)
    await h.cycles(10)
    await h.write(CTRL, ENABLE | OVERRIDE | RESTART | HOLD_DEFAULT << 8)
    search = await h.read_register(RANGE)
    h.check("search cleared", search is not None and not search >> 16 & 0x1FF, f"RANGE {search}")
    again = len(h.samples)
    await h.until(lambda s: s["vc_strobe"] and s["clk_en"], 800)
    h.check("searched again", any(s["vc_strobe"] and s["clk_en"] for s in h.samples[again:]),
            "no comparator reading at the first timeout after the restart")
    h.finish()


@cocotb.test()
async def range_steps_past_the_other_reading(dut):
    # 480 MHz with the band override at 2T starts the search at 2T2, which is too fast. After each
    # timeout the other reading pairs one period short, settles at D = T and ends in a harmonic
    # restart. The timeout's reading must survive that restart, so the search reaches 2T0.
    h = await begin(dut, "range_steps_past_the_other_reading", 480e6)
    await h.cycles(3)
    await h.write(CTRL, ENABLE | OVERRIDE | OVERRIDE_2T | HOLD_DEFAULT << 8)
    code = edge_code(h.parameters, 480e6, True)
    await h.expect_lock("lock", 1, limit=SEARCH_DEADLINE)
    last = h.samples[-1]
    found = position(last["band"], last["code"])
    h.check("setting", code is not None and found == position(1, code), f"{found}, expected 2T{code}")
    h.check("no lock_fail", not last["lock_fail"])
    h.finish()


def long_line(parameters, fin_hz, code, start_periods, settle_periods, settle_vc=0.8):
    """T-band figures with one code's curve moved so that the line is start_periods input periods
    long at VDD and settle_periods long at settle_vc."""
    period = 1.0 / fin_hz
    table = parameters.delay_t.copy()
    curve = table[code]
    top = float(np.interp(parameters.vdd, parameters.vc, curve))
    middle = float(np.interp(settle_vc, parameters.vc, curve))
    scale = (settle_periods - start_periods) * period / CELLS / (middle - top)
    table[code] = start_periods * period / CELLS + scale * (curve - top)
    return replace(parameters, delay_t=table)


async def long_line_case(dut, name, settle_periods):
    # At 546 MHz the table's T-band code of the ss figures is stretched to 1.15 T at VDD, so no VC
    # locks it at T. The feedback-side start pairs one period late and VC falls, and the search must
    # step up anyway.
    fin = 546e6
    code = control_code(fin, False)
    parameters = long_line(design_parameters("ss"), fin, code, 1.15, settle_periods)
    h = await begin(dut, name, fin, parameters=parameters)
    band, wanted = expected_setting(parameters, fin)
    h.check("reachable", wanted is not None and (band, wanted) != (0, code),
            f"edge_code gives {position(band, wanted) if wanted is not None else 'none'}")
    await h.expect_lock("lock", band, limit=SEARCH_DEADLINE)
    last = h.samples[-1]
    found = position(last["band"], last["code"])
    h.check("setting", wanted is not None and found == position(band, wanted),
            f"{found}, the model's edge_code gives {position(band, wanted) if wanted is not None else 'none'}")
    h.check("no lock_fail", not last["lock_fail"])
    h.dut._log.info("%s: %s at %s after %d cycles", name, "locked" if last["locked"] else "not locked", found,
                    len(h.samples))
    h.finish()


@cocotb.test()
async def range_long_line_timeout(dut):
    # 1.5 T at 0.8 V keeps the line near 1.75 T at 0.3 V, so the flags hold until the timeout
    await long_line_case(dut, "range_long_line_timeout", 1.5)


@cocotb.test()
async def range_long_line_harmonic(dut):
    # 2T at 0.8 V settles with quiet flags, so only the harmonic check ends each start
    await long_line_case(dut, "range_long_line_harmonic", 2.0)


@cocotb.test()
async def range_new_bin(dut):
    h = await begin(dut, "range_new_bin", 800e6)
    h.check("bins differ", control_code(800e6, True) != control_code(600e6, True),
            "800 and 600 MHz share a bin of the table")
    await h.expect_lock("lock", 1)
    h.set_frequency(600e6)
    await h.expect_restart("restart", 140)
    opened = await h.until(lambda s: s["clk_en"], LOCK_DEADLINE)
    h.check("clock opened", opened is not None)
    h.check("new bin code", h.samples[-1]["code"] == control_code(600e6, True), f"code {h.samples[-1]['code']}")
    await h.expect_lock("relock", 1, limit=SEARCH_DEADLINE)
    h.finish()


# start-up sweep
# Lines stretched from the tt figures to a chosen D at VDD, so every start point locks at VC 0.8 V.
# The release (run) is placed at eight phases of the input period, each start repeating its
# phase as coherent clocks would.

SWEEP_GAIN = 0.05
FLOOR_GAIN = 0.025
SWEEP_PHASES = 8
SHORT_HOLD = 4


async def sweep_case(dut, name, fin_hz, band, start_periods, gain=SWEEP_GAIN, wrong=False, restarts=0):
    parameters = shaped_parameters(design_parameters("tt"), fin_hz, band, 2, start_periods, gain=gain)
    h = await begin(dut, name, fin_hz, parameters=parameters)
    h.loop.reading_wrong = wrong
    h.release_phase = 0.0
    await h.cycles(3)
    control = ENABLE | OVERRIDE | (OVERRIDE_2T if band else 0) | SHORT_HOLD << 8
    await h.write(CTRL, control)
    found = []
    for k in range(SWEEP_PHASES):
        phase = k / SWEEP_PHASES
        h.release_phase = phase
        starts = len(h.loop.starts)
        if k:
            await h.write(CTRL, control | RESTART)
        cycles = await h.until(lambda s: s["locked"], 1500)
        label = f"phase {phase:.3f}"
        if not h.check(f"{label} locked", cycles is not None,
                       f"after {cycles} cycles" if cycles else "no lock within 1500 cycles"):
            break
        h.check_true_lock(label, band)
        taken = h.loop.starts[starts:]
        h.check(f"{label} restarts", len(taken) - 1 <= restarts, f"{len(taken) - 1} restarts")
        release = taken[0]["release"]
        h.check(f"{label} release", release is not None and abs((release - phase + 0.5) % 1 - 0.5) < 1e-3,
                f"released at {release}")
        found.append(f"{phase:.3f}: {len(taken) - 1} restarts, readings "
                     + "/".join(f"{int(start['reading'])}^{int(start['swap'])}" for start in taken))
    h.dut._log.info("%s, D at VDD %.3f T: %s", name, start_periods, "; ".join(found))
    h.finish()


def ps_periods(fin_hz, picoseconds):
    return picoseconds * 1e-12 * fin_hz


@cocotb.test()
async def start_2t_0p90(dut):
    await sweep_case(dut, "start_2t_0p90", 800e6, True, 0.9)


@cocotb.test()
async def start_2t_t_minus_20ps(dut):
    # inside the reading's uncertain window, so a start may need the other reading once
    await sweep_case(dut, "start_2t_t_minus_20ps", 800e6, True, 1 - ps_periods(800e6, 20), restarts=1)


@cocotb.test()
async def start_2t_t_plus_20ps(dut):
    await sweep_case(dut, "start_2t_t_plus_20ps", 800e6, True, 1 + ps_periods(800e6, 20))


@cocotb.test()
async def start_2t_1p35(dut):
    await sweep_case(dut, "start_2t_1p35", 800e6, True, 1.35)


@cocotb.test()
async def start_2t_2t_minus_20ps(dut):
    await sweep_case(dut, "start_2t_2t_minus_20ps", 800e6, True, 2 - ps_periods(800e6, 20))


@cocotb.test()
async def start_t_0p60(dut):
    await sweep_case(dut, "start_t_0p60", 500e6, False, 0.6)


@cocotb.test()
async def start_2t_t_plus_20ps_wrong(dut):
    # the reading is wrong at every start, so each lock needs the lock timeout and the other reading
    await sweep_case(dut, "start_2t_t_plus_20ps_wrong", 800e6, True, 1 + ps_periods(800e6, 20), wrong=True,
                     restarts=1)


@cocotb.test()
async def start_2t_1p35_wrong(dut):
    await sweep_case(dut, "start_2t_1p35_wrong", 800e6, True, 1.35, wrong=True, restarts=1)


@cocotb.test()
async def start_2t_0p90_wrong(dut):
    # below T a wrong reading settles at D = T, where the harmonic check restarts it
    await sweep_case(dut, "start_2t_0p90_wrong", 800e6, True, 0.9, wrong=True, restarts=1)


@cocotb.test()
async def start_2t_t_minus_20ps_wrong(dut):
    await sweep_case(dut, "start_2t_t_minus_20ps_wrong", 800e6, True, 1 - ps_periods(800e6, 20), wrong=True,
                     restarts=1)


@cocotb.test()
async def start_2t_0p40_gain_floor(dut):
    # a right start from 0.40 T reads the harmonic sample low for a long time, with the flags set
    await sweep_case(dut, "start_2t_0p40_gain_floor", 546e6, True, 0.40, gain=FLOOR_GAIN)
