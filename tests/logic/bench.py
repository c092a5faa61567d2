"""Self-checking cases for dll_ctrl, with its loops closed around the phase-domain model."""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from quorum_taps.agree import control_code
from quorum_taps.model import PhaseLoop, delay, design_parameters

CELLS = 5
SYSTEM_PERIOD_PS = 20000
# The prescaled edges are replayed one step late, which is only a fixed delay on the count.
PRESC_DELAY_PS = 25000
LOCK_DEADLINE = 700
# the specification's lock tolerance, tighter than the 60 ps window that the flags use
LOCKED_ERROR_S = 25e-12
MULTIPLE_TOLERANCE = 0.03

CTRL, STATUS, COUNT, RANGE = 0x0, 0x4, 0x8, 0xC
ENABLE, OVERRIDE, OVERRIDE_2T, RESTART, RANGE_OVERRIDE = 0x1, 0x2, 0x4, 0x8, 0x10
# comparator trip points below VDD and above ground
HIGH_MARGIN = 0.45
LOW_TRIP = 0.35
HOLD_DEFAULT = 16

CONTROLS = ("clk_en", "preset", "run", "band", "freeze")
OUTPUTS = CONTROLS + ("rng", "vc_strobe", "locked", "band_fail", "lock_fail", "ref_lost")


class Harness:
    def __init__(self, dut, name, fin_hz, corner="tt", ppm=0.0):
        self.dut = dut
        self.name = name
        self.fin = fin_hz
        self.parameters = design_parameters(corner)
        self.loop = PhaseLoop(self.parameters, fin_hz)
        self.period_ps = round(SYSTEM_PERIOD_PS * (1.0 + ppm * 1e-6))
        self.checks = []
        self.samples = []
        self.unknown = set()
        self.force_slip = 0
        self.force_harm = 0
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
        self.check("outputs known", not self.unknown, ", ".join(sorted(self.unknown)))
        self.clock.stop()
        self.presc_task.cancel()
        self.dut.presc_clk.value = 0
        path = os.environ.get("LOGIC_CHECKS")
        if path:
            with open(path, "a") as stream:
                for entry in self.checks:
                    stream.write(json.dumps(entry) + "\n")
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
        for name in CONTROLS:
            setattr(self.loop, name, bool(sample[name]))
        sample["code"] = {0: 0, 1: 1, 3: 2, 7: 3}.get(sample["rng"], -1)
        if sample["code"] >= 0:
            self.loop.code = sample["code"]
        self.advance(t)

        # comparators latch VC on the strobe's rising edge and hold until the next one
        if sample["vc_strobe"] and not self.strobe_was:
            self.vc_high = int(self.loop.vc > self.parameters.vdd - HIGH_MARGIN)
            self.vc_low = int(self.loop.vc < LOW_TRIP)
        self.strobe_was = sample["vc_strobe"]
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
                      dn_wide=self.loop.dn_wide, slip=slip, harm=harm)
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
        for before, after in zip(self.samples, self.samples[1:]):
            gated = not before["clk_en"] and not after["clk_en"]
            when = f"{after['t'] * 1e9:.0f} ns"
            if before["band"] != after["band"] and not gated:
                faults.append(f"band moved with clk_en high at {when}")
            if before["rng"] != after["rng"] and not gated:
                faults.append(f"rng moved with clk_en high at {when}")
            if after["code"] < 0:
                faults.append(f"rng {after['rng']:03b} is not a thermometer code at {when}")
            if after["vc_strobe"] and after["locked"]:
                faults.append(f"vc_strobe high in lock at {when}")
            if (before["run"], before["preset"]) != (after["run"], after["preset"]) and not gated:
                faults.append(f"run or preset moved with clk_en high at {when}")
            if after["clk_en"] and not before["clk_en"] and not (before["run"] and not before["preset"]):
                faults.append(f"clk_en rose before run and preset were set at {when}")
            if after["run"] and after["preset"]:
                faults.append(f"run and preset both high at {when}")
            if after["freeze"] and after["clk_en"]:
                faults.append(f"freeze with clk_en high at {when}")
        self.check("order", not faults, "; ".join(faults[:3]))


async def begin(dut, name, fin_hz, corner="tt", ppm=0.0):
    harness = Harness(dut, name, fin_hz, corner, ppm)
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
    h = await begin(dut, "reference_loss", 480e6)
    await h.expect_lock("lock", 0)
    h.set_frequency(0)
    frozen = await h.until(lambda s: s["freeze"] and s["ref_lost"], 20)
    h.check("freeze and flag", frozen is not None, "freeze and ref_lost not both raised within 20 cycles")
    h.check("clock gated", not h.samples[-1]["clk_en"])
    vc_frozen = h.samples[-1]["vc"]
    await h.cycles(100)
    h.check("held while lost", all(s["freeze"] and s["ref_lost"] for s in h.samples[-100:]))
    drift = abs(h.samples[-1]["vc"] - vc_frozen)
    h.check("VC held", drift < 0.01, f"VC moved {drift * 1e3:.1f} mV while frozen")
    h.set_frequency(480e6)
    back = await h.until(lambda s: not s["freeze"] and not s["ref_lost"], 16)
    h.check("released", back is not None, "freeze or ref_lost still high 16 cycles after edges returned")
    await h.expect_lock("relock", 0)
    h.finish()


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
    vdd = h.parameters.vdd
    stuck = h.samples[-1]
    rail = stuck["vc"] > vdd - 0.05 or stuck["vc"] < 0.05
    constant = max(abs(s["error"] - stuck["error"]) for s in h.samples[-20:]) < 5e-12
    h.check("stuck state", rail and constant and stuck["up_wide"] != stuck["dn_wide"],
            f"VC {stuck['vc']:.3f} V, error {stuck['error'] * 1e12:.0f} ps")
    read = await h.until(lambda s: s["vc_strobe"], 300)
    h.check("reading taken", read is not None, "no comparator reading after the lock timeout")
    await h.expect_lock("relock", 1)
    h.check("no lock_fail", not ever(h, "lock_fail"))
    h.finish()


@cocotb.test()
async def harmonic_546_fast_corner(dut):
    # Fast-corner line at 546 MHz in the 2T band, which only the override selects there. A lost
    # edge lets the loop settle at D = T with quiet flags, and only the harmonic check restarts it.
    h = await begin(dut, "harmonic_546_fast_corner", 546e6, corner="ff")
    await h.cycles(3)
    await h.write(CTRL, ENABLE | OVERRIDE | OVERRIDE_2T | HOLD_DEFAULT << 8)
    await h.expect_lock("lock", 1)
    h.loop.drop_feedback_edge()
    dropped_at = len(h.samples)
    await h.expect_restart("restart", 400)
    after = h.samples[dropped_at:-1]
    flagged = held(after, lambda s: s["up_wide"] or s["dn_wide"])
    wrong = held(after, lambda s: s["harm"] != s["band"])
    h.check("restart cause", flagged or wrong, "neither a held window flag nor a wrong harmonic sample")
    h.dut._log.info("harmonic_546_fast_corner: restarted by %s", "the harmonic check" if wrong and not flagged
                    else "a held window flag")
    await h.expect_lock("relock", 1)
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
    await h.expect_lock("relock", 0)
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


async def corner_lock_case(dut, name, fin_hz, corner, band):
    h = await begin(dut, name, fin_hz, corner)
    await h.expect_lock("lock", band, limit=SEARCH_DEADLINE)
    h.check("no lock_fail", not h.samples[-1]["lock_fail"])
    status = await h.read_register(STATUS)
    code = h.samples[-1]["code"]
    h.check("status code", status is not None and (status >> 6) & 3 == code and not status & 0x20,
            f"STATUS {status}, code {code}")
    h.dut._log.info("%s: locked at band %d code %d after %d cycles", name, h.samples[-1]["band"], code,
                    len(h.samples))
    h.finish()


def add_corner_cases():
    for corner in ("tt", "ss", "ff"):
        for mhz, band in ((400, 0), (480, 0), (546, 0), (574, 1), (800, 1)):
            if corner == "ss" and mhz in (480, 546):
                band = 1
            name = f"range_{mhz}_{corner}"

            async def case(dut, name=name, mhz=mhz, corner=corner, band=band):
                await corner_lock_case(dut, name, mhz * 1e6, corner, band)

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
    h.check("no strobe", not ever(h, "vc_strobe"))
    h.finish()


@cocotb.test()
async def range_lost_pairing(dut):
    # A lost edge in the T band only slips one cycle, so the pairing is lost in the 2T band, at
    # 700 MHz where the table starts at code 2. The stuck VC reads as a step up to 2T3, which a
    # single reading would take. The restart clears the lost pairing, so no second reading comes.
    h = await begin(dut, "range_lost_pairing", 700e6)
    opened = await drop_edge_while_acquiring(h)
    code = h.samples[opened]["code"]
    read = await h.until(lambda s: s["vc_strobe"], 600)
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
    # A start 10% past the lock point overshoots and locks before the timeout, with no reading.
    h = await begin(dut, "range_overshoot", 480e6)
    await h.expect_lock("lock", 0)
    code = h.samples[-1]["code"]
    h.loop.vc = h.loop.vc_line = h.loop.vc * 0.9
    await h.cycles(300)
    h.check("no strobe", not ever(h, "vc_strobe"))
    h.check("code held", all(s["code"] == code for s in h.samples), f"code moved from {code}")
    h.finish()


@cocotb.test()
async def range_new_bin(dut):
    h = await begin(dut, "range_new_bin", 800e6)
    await h.expect_lock("lock", 1)
    h.set_frequency(700e6)
    await h.expect_restart("restart", 140)
    opened = await h.until(lambda s: s["clk_en"], LOCK_DEADLINE)
    h.check("clock opened", opened is not None)
    h.check("new bin code", h.samples[-1]["code"] == control_code(700e6, True), f"code {h.samples[-1]['code']}")
    await h.expect_lock("relock", 1, limit=SEARCH_DEADLINE)
    h.finish()
