from pathlib import Path

import numpy as np
import pytest

from kilt import characterise, measure, spice
from kilt.cell import Cell
from kilt.characterise import CharacteriseError
from kilt.measure import MeasureError

VDD = 1.2


def test_crossing_interpolates():
    assert measure.crossing([0, 1, 2], [0, 0.4, 1.2], 0.6, True) == pytest.approx(1.25)
    assert measure.crossing([0, 1, 2], [1.2, 0.8, 0.0], 0.6, False) == pytest.approx(1.25)


def test_crossing_just_short():
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing([0, 1, 2], [0, 0.5999, 0.1], 0.6, True)
    assert measure.crossing([0, 1, 2], [0, 0.6001, 0.1], 0.6, True) < 1


def test_crossing_wrong_sense():
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing([0, 1, 2], [0, 0.6, 1.2], 0.6, False)


def test_crossing_garbled():
    with pytest.raises(MeasureError):
        measure.crossing([0, 1], [0, np.nan], 0.6, True)
    with pytest.raises(MeasureError):
        measure.crossing([0, 1, 2], [0, 1], 0.6, True)


def test_delay_and_transition_by_hand():
    time = [0, 1, 2, 3, 4]
    source = [0, 1.2, 1.2, 1.2, 1.2]
    target = [1.2, 1.2, 1.2, 0.0, 0.0]
    # source crosses 0.6 at 0.5, target at 2.5; target falls 0.96 to 0.24 from 2.2 to 2.8
    assert measure.delay(time, source, target, VDD, True, False) == pytest.approx(2.0)
    assert measure.transition(time, target, VDD, False) == pytest.approx(0.6)


def test_integral_by_hand():
    assert measure.integral([0, 1, 2], [0, 2, 2], 0.5, 2) == pytest.approx(0.5 * (1 + 2) / 2 + 2)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integral([0, 1, 2], [0, 2, 2], 0.5, 2.1)


def test_settled_just_past_the_limit():
    expected = {"Q": 1, "x1": 0}
    assert measure.settled({"Q": 0.9001 * VDD, "x1": 0.0999 * VDD}, expected, VDD) == []
    assert measure.settled({"Q": 0.8999 * VDD, "x1": 0.1001 * VDD}, expected, VDD) == ["Q", "x1"]


def test_settled_one_storage_node_left_behind():
    expected = {"Q": 1, "x1": 1, "x2": 0, "x3": 1, "x4": 0}
    levels = {"Q": 1.2, "x1": 1.19, "x2": 0.01, "x3": 1.18, "x4": 1.1}
    assert measure.settled(levels, expected, VDD) == ["x4"]
    del levels["x4"]
    assert measure.settled(levels, expected, VDD) == ["x4"]


def regions(setup, hold):
    """A latch that captures D up to `setup`, keeps the old value from `hold` on, and is mixed between."""
    calls = []

    def trial(separation):
        calls.append(separation)
        if separation < setup:
            return characterise.CAPTURED
        return characterise.KEPT if separation >= hold else characterise.MIXED

    return trial, calls


def test_boundaries_of_one_search():
    trial, calls = regions(-0.25, -0.23)
    capture, keep = characterise.boundaries(trial, -1.0, 1.0, 10)
    assert -0.25 - 2.0 / 1024 <= capture < -0.25
    assert -0.23 <= keep <= -0.23 + 2.0 / 1024
    assert len(calls) <= 2 + 2 * 10


def test_boundaries_with_no_mixed_region():
    trial, calls = regions(0.1, 0.1)
    capture, keep = characterise.boundaries(trial, -1.0, 1.0, 6)
    assert capture < 0.1 <= keep
    assert keep - capture <= 2.0 / 64
    # with no run between them, both boundaries come from one bisection
    assert len(calls) == 2 + 6


@pytest.mark.parametrize("setup, hold", [(-2.6, -2.5), (2.5, 2.6)])
def test_boundaries_move_their_bracket(setup, hold):
    trial, _ = regions(setup, hold)
    capture, keep = characterise.boundaries(trial, -1.0, 1.0, 6)
    assert setup - 2.0 / 64 <= capture < setup
    assert hold <= keep <= hold + 2.0 / 64


def test_boundaries_that_never_hold():
    with pytest.raises(CharacteriseError, match="no capture"):
        characterise.boundaries(lambda separation: characterise.MIXED, -1.0, 1.0, 6)
    with pytest.raises(CharacteriseError, match="not kept"):
        characterise.boundaries(lambda separation: characterise.CAPTURED, -1.0, 1.0, 6)


def widths(least):
    calls = []

    def trial(width):
        calls.append(width)
        return width >= least

    return trial, calls


def test_width_at_the_floor():
    trial, calls = widths(0.5)
    assert characterise.upward(trial, 0.8, 6) == 0.8
    assert calls == [0.8]


def test_width_above_the_floor():
    trial, calls = widths(0.9)
    found = characterise.upward(trial, 0.8, 6)
    assert 0.9 <= found <= 0.9 + 0.8 / 64
    assert min(calls) == 0.8

    trial, calls = widths(3.0)
    found = characterise.upward(trial, 0.1, 6)
    assert 3.0 <= found <= 3.0 + 3.2 / 64
    assert min(calls) == 0.1


def test_width_that_never_passes():
    with pytest.raises(CharacteriseError, match="no pass"):
        characterise.upward(lambda width: False, 0.1, 6)


def test_widest_in_both_orders():
    assert characterise.widest({1: 0.2, 0: 0.3}) == 0.3
    assert characterise.widest({1: 0.3, 0: 0.2}) == 0.3
    with pytest.raises(CharacteriseError):
        characterise.widest({})


def test_pulse_reaches_the_rail():
    points = characterise.pulse(1.0, 1.0, 1.0, 1, VDD)
    assert max(level for _, level in points) == VDD
    assert points[-1] == (pytest.approx(3.0), 0.0)
    points = characterise.pulse(1.0, 1.5, 1.0, 1, VDD)
    assert [time for time, level in points if level == VDD] == [pytest.approx(2.0), pytest.approx(2.5)]


def test_pulse_shorter_than_its_ramps():
    with pytest.raises(CharacteriseError, match="shorter than its 1 ns ramps"):
        characterise.pulse(1.0, 0.999, 1.0, 1, VDD)
    with pytest.raises(CharacteriseError, match="shorter"):
        characterise.pulse(1.0, 0.0, 1.0, 1, VDD)


def test_trial_step_limits():
    assert characterise.trial_step(0.031) == 0.02
    assert characterise.trial_step(0.31, 0.86) == pytest.approx(0.031)
    assert characterise.trial_step(4.18, 0.86) == 0.05
    assert characterise.trial_step(4.18, 0.031) == 0.02


def test_window_limits():
    assert characterise.window_for(0.1) == 2.0
    assert characterise.window_for(0.66) == 2.0
    assert characterise.window_for(0.7) == pytest.approx(2.1)


def test_overlapping_edges():
    with pytest.raises(CharacteriseError, match="overlapping"):
        characterise.pwl(0, [(1.0, 0.5, 1), (1.2, 0.1, 0)], VDD)


@pytest.mark.parametrize(
    "ours, kit, constraint, agrees",
    [
        (0.6999, 1.0, False, False),
        (0.7001, 1.0, False, True),
        (1.3999, 1.0, False, True),
        (1.4001, 1.0, False, False),
        (0.0399, 0.02, True, True),
        (0.0399, 0.02, False, False),
        (0.0401, 0.02, True, False),
        (0.0001, 0.02, True, True),
        (-0.0001, 0.02, True, False),
        (-0.0199, 0.0, True, True),
        (-0.0201, 0.0, True, False),
    ],
)
def test_agreement_with_the_kit(ours, kit, constraint, agrees):
    assert characterise.agrees_with_kit(ours, kit, constraint) is agrees


# classification of constraint trials

def latch_cell():
    return Cell("toy", "latch", ["D", "GATE"], "Q", {"x1": "Q", "x2": "!Q"}, Path("toy.spice"), ["Q", "D", "GATE", "VDD", "VSS"], "D", "GATE")


def trial_wave(q_delay, final):
    """D rises at 1 ns; Q follows after q_delay (or never), and every node ends at the final bit."""
    time = np.linspace(0, 5e-9, 5001)
    d = np.clip((time - 1e-9) / 0.05e-9 + 0.5, 0, 1) * VDD
    if q_delay is None:
        q = np.zeros_like(time)
    else:
        q = np.clip((time - 1e-9 - q_delay * 1e-9) / 0.05e-9 + 0.5, 0, 1) * VDD
        q[-1] = final * VDD
    levels = {"v(xdut.x1)": final * VDD * np.ones_like(time), "v(xdut.x2)": (1 - final) * VDD * np.ones_like(time)}
    return {"time": time, "v(d)": d, "v(q)": q, **levels}


@pytest.mark.parametrize(
    "q_delay, final, found",
    [
        (0.1199, 1, "captured"),
        (0.1201, 1, "mixed"),
        (None, 0, "kept"),
    ],
)
def test_classify_with_pushout(q_delay, final, found):
    where = spice.Corner("typ", "tt", VDD, 25.0, "")
    # the reference delay is 0.1 ns, so 0.12 ns is the 20% push-out
    assert characterise.classify(latch_cell(), where, trial_wave(q_delay, final), True, 0.1) == found


@pytest.mark.parametrize("glitch, found", [(0.49, "kept"), (0.51, "mixed")])
def test_classify_keep_with_a_glitch(glitch, found):
    where = spice.Corner("typ", "tt", VDD, 25.0, "")
    wave = trial_wave(None, 0)
    # Q leaves 0 for a moment and comes back, the storage nodes stay at the old bit
    wave["v(q)"] = np.where((wave["time"] > 2e-9) & (wave["time"] < 2.2e-9), glitch * VDD, 0.0)
    assert characterise.classify(latch_cell(), where, wave, True, 0.1) == found


def test_classify_mixed_levels():
    where = spice.Corner("typ", "tt", VDD, 25.0, "")
    wave = trial_wave(0.1, 1)
    wave["v(xdut.x2)"] = 0.5 * VDD * np.ones_like(wave["time"])
    assert characterise.classify(latch_cell(), where, wave, True, 0.1) == "mixed"


def test_settling_of_the_slowest_node():
    where = spice.Corner("typ", "tt", VDD, 25.0, "")
    wave = trial_wave(0.1, 1)
    time = wave["time"]
    for x1, x2, slowest in ((1.6, 1.4, 0.6), (1.3, 1.7, 0.7)):
        wave["v(xdut.x1)"] = np.where(time < x1 * 1e-9, 0.0, VDD)
        wave["v(xdut.x2)"] = np.where(time < x2 * 1e-9, VDD, 0.0)
        assert characterise.settling(latch_cell(), where, wave, 1, 1.0, 4.0) == pytest.approx(slowest, abs=0.002)
    wave["v(xdut.x1)"] = np.where(time < 4.5e-9, 0.0, VDD)
    with pytest.raises(MeasureError, match="x1 is not settled by 4 ns"):
        characterise.settling(latch_cell(), where, wave, 1, 1.0, 4.0)
