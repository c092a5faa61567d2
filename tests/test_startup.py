import numpy as np
import pytest

from quorum_taps.model import ModelError, delay, design_parameters, lock_vc, loop_gain
from quorum_taps.startup import StartTiming, StartupLoop, shaped_parameters

TT = design_parameters("tt")
CODE = 2
PHASES = [k / 8 for k in range(8)]


def line(fin, band, periods, gain=0.05):
    return shaped_parameters(TT, fin, band, CODE, periods, gain=gain)


def start(parameters, fin, band, phase=0.3, swap=False, wrong=False, forced=None, cycles=30, locked=False,
          timing=StartTiming()):
    """The control block's order: VC preset, clock opened with preset low, run two cycles later."""
    loop = StartupLoop(parameters, fin, CODE, timing=timing)
    loop.band = band
    loop.preset = True
    loop.advance(20e-9)
    loop.preset = False
    loop.clk_en = True
    loop.release_at(60e-9, phase)
    loop.advance(60e-9)
    loop.swap, loop.reading_wrong, loop.reading_forced, loop.locked = swap, wrong, forced, locked
    loop.run = True
    loop.advance(60e-9 + cycles / fin)
    return loop


def ps(fin, picoseconds):
    return picoseconds * 1e-12 * fin


# pairing from the feedback side

@pytest.mark.parametrize("band, fin, periods", [
    (True, 800e6, 0.555), (True, 800e6, 0.9), (True, 800e6, 1.02), (True, 800e6, 1.35), (True, 800e6, 1.985),
    (False, 500e6, 0.305), (False, 500e6, 0.6), (False, 500e6, 0.985),
])
def test_every_release_phase_pairs_rightly(band, fin, periods):
    parameters = line(fin, band, periods)
    for phase in PHASES:
        loop = start(parameters, fin, band, phase)
        assert abs((loop.starts[-1]["release"] - phase + 0.5) % 1 - 0.5) < 1e-6
        assert loop.pairing() == (2 if band else 1), f"release phase {phase}"


@pytest.mark.parametrize("periods, wrong_pairing", [(0.9, 1), (1.35, 3)])
def test_wrong_reading_pairs_one_period_off(periods, wrong_pairing):
    loop = start(line(800e6, True, periods), 800e6, True, wrong=True)
    assert loop.pairing() == wrong_pairing


@pytest.mark.parametrize("periods", [0.9, 1.35])
def test_swap_takes_the_other_reading(periods):
    loop = start(line(800e6, True, periods), 800e6, True, wrong=True, swap=True)
    assert loop.starts[-1]["reading"] != (periods > 1)
    assert loop.pairing() == 2


def test_no_pairing_before_a_comparison():
    loop = StartupLoop(TT, 800e6)
    assert loop.pairing() is None


# the D reading

@pytest.mark.parametrize("offset_ps, above", [(-60, False), (-5, True), (1, True), (50, False)])
def test_reading_threshold_lies_below_t(offset_ps, above):
    # 50 ps over T in the 2T band is still read against T, so it reads above too
    fin = 800e6
    periods = 1 + ps(fin, offset_ps)
    loop = start(line(fin, True, periods), fin, True)
    assert loop.starts[-1]["reading"] == (above or offset_ps > 0)


def test_reading_inside_the_uncertain_window_follows_the_drawn_threshold():
    fin = 800e6
    readings = []
    for seed in range(1, 40):
        loop = StartupLoop(line(fin, True, 1 - ps(fin, 30)), fin, CODE, seed=seed)
        loop.band = True
        readings.append(loop.read_d())
    assert any(readings) and not all(readings)


# clock gate, first pulse and run retiming

class Recording(StartupLoop):
    def __init__(self, *args, **kwargs):
        self.tap0 = []
        self.tap5 = []
        super().__init__(*args, **kwargs)

    def _tap0_edge(self, t, index):
        self.tap0.append(index)
        super()._tap0_edge(t, index)

    def _fed_edge(self):
        self.tap5.append((self.time_s, self._line[0][1]))
        super()._fed_edge()


def recorded_start(run_flops=2):
    fin = 800e6
    loop = Recording(line(fin, True, 1.35), fin, CODE, timing=StartTiming(run_flops=run_flops))
    loop.band = True
    loop.advance(20e-9)
    opened_at = loop._input_count
    loop.clk_en = True
    loop.advance(60e-9)
    loop.run = True
    loop.advance(100e-9)
    return loop, opened_at


def test_gate_opens_on_the_third_edge_and_its_pulse_dies():
    loop, opened_at = recorded_start()
    assert loop.tap0[0] == opened_at + 2
    assert loop.tap5[0][1] == opened_at + 3


@pytest.mark.parametrize("flops", [2, 4])
def test_first_feedback_edge_follows_the_run_flops(flops):
    loop, _ = recorded_start(flops)
    after_run = [index for time, index in loop.tap5 if time >= 60e-9 + 50e-12]
    assert loop.pairs[0][1] == after_run[flops]


@pytest.mark.parametrize("fin, passed", [(400e6, 14), (800e6, 30)])
def test_line_runs_through_fill_before_run(fin, passed):
    # 40 ns of FILL less the gate's two flops
    loop = start(TT, fin, fin > 600e6)
    assert loop.starts[-1]["filled"] == passed


def test_run_with_the_gate_shut_counts_no_fill():
    loop = StartupLoop(TT, 400e6, CODE)
    loop.advance(20e-9)
    loop.run = True
    loop.advance(40e-9)
    assert loop.starts[-1]["filled"] == 0


# fast pump gate

@pytest.mark.parametrize("band, fin", [(False, 500e6), (True, 800e6)])
def test_lost_input_pulse_stops_the_pump_only_while_flagged(band, fin):
    parameters = line(fin, band, 0.9 if band else 0.6)
    loop = start(parameters, fin, band, cycles=800)
    assert abs(loop.error_s) < 2e-12
    loop.locked = True
    now = loop.time_s
    loop.drop_input_pulse()
    loop.advance(now + 40 / fin)
    assert len(loop.gated) == 1
    begin, end = loop.gated[0]
    assert end is not None and 0 < end - begin < 6 / fin
    assert not loop.freeze and abs(loop.error_s) < 5e-12


def test_no_gate_before_lock():
    fin = 800e6
    loop = start(line(fin, True, 0.9), fin, True, cycles=100)
    assert loop.gated == []
    loop.rtl_freeze = True
    assert loop.freeze


# stretched lines

@pytest.mark.parametrize("band, fin, periods, gain", [(True, 800e6, 0.9, 0.05), (False, 500e6, 0.6, 0.025)])
def test_shaped_line(band, fin, periods, gain):
    parameters = shaped_parameters(TT, fin, band, CODE, periods, gain=gain)
    assert 5 * delay(parameters, TT.vdd, band, CODE) * fin == pytest.approx(periods)
    assert lock_vc(parameters, fin, band, CODE) == pytest.approx(0.8, abs=1e-6)
    assert loop_gain(parameters, fin, band, CODE) == pytest.approx(gain, rel=1e-3)
    assert 5 * delay(parameters, TT.vdd, not band, CODE) == 5 * delay(TT, TT.vdd, not band, CODE)


@pytest.mark.parametrize("periods", [2.0, 2.5])
def test_shaped_line_needs_room_to_lock(periods):
    with pytest.raises(ModelError):
        shaped_parameters(TT, 800e6, True, CODE, periods)


@pytest.mark.parametrize("phase", [-0.1, 1.0])
def test_release_phase_outside_the_period_fails(phase):
    loop = StartupLoop(TT, 800e6)
    with pytest.raises(ModelError):
        loop.release_at(60e-9, phase)
