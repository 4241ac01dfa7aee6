import numpy as np
import pytest

from kilt import characterise, measure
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


def threshold(at):
    calls = []

    def trial(values):
        calls.append(values)
        return [value >= at for value in values]

    return trial, calls


def test_bisect_finds_the_least_passing_value():
    trial, calls = threshold(0.3)
    found = characterise.bisect(trial, -1.0, 1.0, 10)
    assert 0.3 <= found <= 0.3 + 2.0 / 1024
    assert len(calls) == 11


@pytest.mark.parametrize("at", [-2.5, 2.5])
def test_bisect_moves_its_bracket(at):
    trial, _ = threshold(at)
    found = characterise.bisect(trial, -1.0, 1.0, 6)
    assert at <= found <= at + 2.0 / 64


def test_bisect_without_a_bracket():
    with pytest.raises(CharacteriseError, match="no pass and fail bracket"):
        characterise.bisect(lambda values: [False] * len(values), -1.0, 1.0, 6)


def test_widest_in_both_orders():
    assert characterise.widest({1: 0.2, 0: 0.3}) == 0.3
    assert characterise.widest({1: 0.3, 0: 0.2}) == 0.3
    with pytest.raises(CharacteriseError):
        characterise.widest({})


def test_pulse_becomes_a_triangle():
    points = characterise.pulse(1.0, 0.5, 1.0, 1, VDD)
    assert max(level for _, level in points) == pytest.approx(0.75 * VDD)
    assert points[-1] == (pytest.approx(2.5), 0.0)
    with pytest.raises(CharacteriseError, match="not positive"):
        characterise.pulse(1.0, 0.0, 1.0, 1, VDD)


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
