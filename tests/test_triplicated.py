import itertools
import os
from pathlib import Path

import pytest

from kilt import triplicated
from kilt.triplicated import TriplicatedError

SLEWS = (0.01, 0.5)
LOADS = (0.001, 0.1)


def linear(offset, per_slew, per_load):
    """A 2 by 2 table of offset + per_slew * slew + per_load * load, which bilinear interpolation meets exactly."""
    rows = [", ".join(f"{offset + per_slew * slew + per_load * load:.6f}" for load in LOADS) for slew in SLEWS]
    return 'values ("' + '", "'.join(rows) + '");'


def arc(related, sense, kind, rise, fall, rise_slew, fall_slew):
    tables = "\n".join(f"        {name} (delay_2x2) {{ {linear(*coefficients)} }}" for name, coefficients in (
        ("cell_rise", rise), ("cell_fall", fall), ("rise_transition", rise_slew), ("fall_transition", fall_slew)))
    return f"""      timing () {{
        related_pin : "{related}";
        timing_sense : {sense};
        timing_type : {kind};
{tables}
      }}"""


def case_library(slow_pin="A", leakage_order=(0, 1)):
    """A Liberty file of the bit's five cells with linear tables. The final vote's pin slow_pin has
    the slower arc, and the latch's two leakage states come in leakage_order."""
    vote_arcs = {
        "A": ((0.10, 0.4, 5.0), (0.10, 0.4, 5.0), (0.02, 0.3, 4.0), (0.02, 0.3, 4.0)),
        "B": ((0.05, 0.4, 5.0), (0.05, 0.4, 5.0), (0.02, 0.6, 4.0), (0.02, 0.6, 4.0)),
    }
    if slow_pin == "B":
        vote_arcs = {"A": vote_arcs["B"], "B": vote_arcs["A"]}
    nor = "\n".join(arc(pin, "negative_unate", "combinational", *vote_arcs[pin]) for pin in "AB")
    a21oi = "\n".join(arc(pin, "negative_unate", "combinational", (0.08, 0.5, 6.0), (0.07, 0.5, 6.0), (0.03, 0.2, 3.0), (0.03, 0.2, 3.0))
                      for pin in ("A1", "A2", "B1"))
    latch_d = arc("D", "positive_unate", "combinational", (0.2, 1.0, 2.0), (0.3, 1.0, 2.0), (0.05, 0.5, 3.0), (0.04, 0.5, 3.0))
    latch_gate = arc("GATE", "non_unate", "rising_edge", (0.25, 1.0, 2.0), (0.35, 1.0, 2.0), (0.05, 0.5, 3.0), (0.04, 0.5, 3.0))
    states = [('!D&!GATE&!Q', 100.0), ('D&!GATE&Q', 160.0)]
    latch_leakage = "\n".join(f'    leakage_power () {{ value : {states[index][1]}; when : "{states[index][0]}"; }}'
                              for index in leakage_order)

    def gate_leakage(pins, function):
        lines = []
        for levels in itertools.product((False, True), repeat=len(pins)):
            values = dict(zip(pins, levels))
            values["Y"] = triplicated.evaluate(function, values)
            when = "&".join(("" if level else "!") + pin for pin, level in values.items())
            lines.append(f'    leakage_power () {{ value : {10.0 + sum(levels)}; when : "{when}"; }}')
        return "\n".join(lines)

    return f"""library (case) {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }}
  cell (sg13g2_dlhq_1) {{
    area : 30.0;
{latch_leakage}
    pin (D) {{ direction : input; capacitance : 0.002; }}
    pin (GATE) {{ direction : input; capacitance : 0.002; }}
    pin (Q) {{
      direction : output;
      function : "IQ";
{latch_d}
{latch_gate}
    }}
  }}
  cell (sg13g2_nor2_1) {{
    area : 5.0;
{gate_leakage(("A", "B"), "!(A+B)")}
    pin (A) {{ direction : input; capacitance : 0.004; }}
    pin (B) {{ direction : input; capacitance : 0.006; }}
    pin (Y) {{
      direction : output;
      function : "!(A+B)";
{nor}
    }}
  }}
  cell (sg13g2_a21oi_1) {{
    area : 7.0;
{gate_leakage(("A1", "A2", "B1"), "!((A1*A2)+B1)")}
    pin (A1) {{ direction : input; capacitance : 0.003; }}
    pin (A2) {{ direction : input; capacitance : 0.005; }}
    pin (B1) {{ direction : input; capacitance : 0.007; }}
    pin (Y) {{
      direction : output;
      function : "!((A1*A2)+B1)";
{a21oi}
    }}
  }}
}}
"""


@pytest.fixture
def case(tmp_path):
    def write(**options):
        path = tmp_path / f"case_{len(list(tmp_path.iterdir()))}.lib"
        path.write_text(case_library(**options))
        return path
    return write


@pytest.mark.parametrize("slow_pin", ["A", "B"])
def test_d_to_q_rise_by_hand(case, slow_pin):
    found = triplicated.figures(case(slow_pin=slow_pin))
    assert found["area"] == pytest.approx(3 * 30.0 + 5.0 + 7.0 + 5.0)
    slew = 0.0966
    # the nor2 arcs: delay offset and slew slope of the output slew, per pin; the slow pin has
    # the later arc and the faster output slew, so arrival and slew come from different pins
    offset = {"A": 0.10, "B": 0.05} if slow_pin == "A" else {"A": 0.05, "B": 0.10}
    slope = {"A": 0.3, "B": 0.6} if slow_pin == "A" else {"A": 0.6, "B": 0.3}
    # loads: first drives a21oi B1; second nor B and a21oi A2; third nor A and a21oi A1;
    # no_pair drives the vote's A, no_majority its B, and q carries 0.0234 pF
    first, second, third = 0.007, 0.006 + 0.005, 0.004 + 0.003
    # each copy's Q rises 0.2 + slew + 2 load after D, with a slew of 0.05 + slew / 2 + 3 load
    q = {name: (0.2 + slew + 2 * load, 0.05 + 0.5 * slew + 3 * load) for name, load in
         (("first", first), ("second", second), ("third", third))}
    # the pair nor falls offset + 0.4 slew + 5 load after A (third) or B (second), with a slew
    # of 0.02 + slope slew + 4 load; the later arrival and the larger slew are kept
    pair_load = 0.004
    pair = max(q["third"][0] + offset["A"] + 0.4 * q["third"][1] + 5 * pair_load,
               q["second"][0] + offset["B"] + 0.4 * q["second"][1] + 5 * pair_load)
    pair_slew = max(0.02 + slope["A"] * q["third"][1] + 4 * pair_load, 0.02 + slope["B"] * q["second"][1] + 4 * pair_load)
    # the a21oi falls 0.07 + 0.5 slew + 6 load after the latest of its three inputs
    majority_load = 0.006
    majority = max(q[name][0] + 0.07 + 0.5 * q[name][1] + 6 * majority_load for name in q)
    majority_slew = max(0.03 + 0.2 * q[name][1] + 3 * majority_load for name in q)
    # the vote rises from A (no_pair) or B (no_majority) into 0.0234 pF
    expected = max(pair + offset["A"] + 0.4 * pair_slew + 5 * 0.0234,
                   majority + offset["B"] + 0.4 * majority_slew + 5 * 0.0234)
    assert found["delays"][("D", True)] == pytest.approx(expected, abs=1e-9)
    # a factor of 2 or a swapped edge would move it far more than this
    assert found["delays"][("D", False)] != pytest.approx(expected, abs=1e-3)


def test_worst_leakage_state_in_both_orders(case):
    first = triplicated.figures(case(leakage_order=(0, 1)))
    second = triplicated.figures(case(leakage_order=(1, 0)))
    # 3 x 160 latches holding 1, plus nor2 (0, 0 inputs at 1: 10 + 2), a21oi (10 + 3) and the
    # vote (both inputs 0: 10 + 0)
    held_one = 3 * 160.0 + 12.0 + 13.0 + 10.0
    held_zero = 3 * 100.0 + 10.0 + 10.0 + 12.0
    for found in (first, second):
        assert found["leakage"][1] == pytest.approx(held_one)
        assert found["leakage"][0] == pytest.approx((held_one + held_zero) / 2)


def test_table_extrapolates_past_its_ends():
    table = triplicated.Table(SLEWS, LOADS, __import__("numpy").array([[1.0, 2.0], [3.0, 4.0]]))
    assert table.at(0.01, 0.001) == pytest.approx(1.0)
    assert table.at(0.5, 0.1) == pytest.approx(4.0)
    # one slew step past the end adds one more step of the slew slope
    assert table.at(0.99, 0.001) == pytest.approx(5.0)


def test_expressions():
    values = {"A": True, "B": False}
    assert triplicated.evaluate("A&!B", values)
    assert triplicated.evaluate("(A * B) + A'", values) is False
    assert triplicated.evaluate("A B'", values)
    assert triplicated.evaluate("A^B", values)
    for garbled in ("A&", "(A", "A)", "A # B", "C", ""):
        with pytest.raises(TriplicatedError):
            triplicated.evaluate(garbled, values)


def test_missing_or_garbled_liberty(case, tmp_path):
    with pytest.raises(TriplicatedError):
        triplicated.figures(tmp_path / "missing.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(case_library()[:400])
    with pytest.raises(TriplicatedError):
        triplicated.figures(garbled)
    no_voter = tmp_path / "no_voter.lib"
    text = case_library()
    no_voter.write_text(text.replace("cell (sg13g2_a21oi_1)", "cell (other_cell)"))
    with pytest.raises(TriplicatedError):
        triplicated.figures(no_voter)
    bad_state = tmp_path / "bad_state.lib"
    bad_state.write_text(text.replace('when : "D&!GATE&Q"', 'when : "D|GATE"'))
    with pytest.raises(TriplicatedError):
        triplicated.figures(bad_state)
    assert triplicated.main([str(tmp_path / "missing.lib")]) == 1


def test_kit_bit(kit_liberty):
    found = triplicated.figures(kit_liberty)
    library = triplicated.Library(kit_liberty, ["sg13g2_dlhq_1"])
    states = [power for _, power in library.leakage("sg13g2_dlhq_1")]
    # the kit's cell_leakage_power of sg13g2_dlhq_1 is the mean of its states
    assert sum(states) / len(states) == pytest.approx(368.537, abs=0.05)
    assert found["leakage"][0] > 3 * 368.537
    # the bit is later than one latch at the same load, by the two voter stages
    alone = triplicated.edge_delay(library, "sg13g2_dlhq_1", "Q", "D", "combinational", True, 0.0966, 0.0234)[0]
    assert 0.05 < found["delays"][("D", True)] - alone < 0.5
