from pathlib import Path

import numpy as np
import pytest

from kilt import measure, spice, switchlevel
from kilt.cell import CellError, load_cell
from kilt.seu import strike
from kilt.seu.strike import Bench, Case, Outcome, StrikeError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TYP = spice.corner("typ")
VDD = TYP.vdd


def held_node(folder, capacitance_ff, high):
    """A node of known capacitance held at a rail by 100 Mohm, much weaker than any strike."""
    rail = "vdd" if high else "vss"
    lines = [f"* held node, {capacitance_ff} fF", spice.header(TYP).rstrip(), "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"rhold n {rail} 100meg", f"cnode n 0 {capacitance_ff}f"]
    lines += strike.source_lines("node", "n", high, 0.0, strike.STRIKE_AT) + strike.pacing(strike.STRIKE_AT) + [".end"]
    return strike.Striker("\n".join(lines) + "\n", folder, "n", "n", ["n"], VDD)


# the source

@pytest.mark.parametrize("high", (True, False))
@pytest.mark.parametrize("charge", (10.0, 100.0))
def test_injected_charge(tmp_path, high, charge):
    with held_node(tmp_path, 1000.0, high) as strike_node:
        found = strike_node(charge)
    assert found.charge == pytest.approx(charge, rel=0.01)


def test_amplitude_and_peak():
    # 100 fC over 45 ps of difference between the time constants, peaking at 12.8 ps
    assert strike.amplitude(100.0) == pytest.approx(100e-15 / 45e-12)
    assert strike.peak_current(100.0) == pytest.approx(1.55e-3, rel=0.01)


# Qcrit against the hand calculation Q = C VDD / 2

@pytest.mark.parametrize("high", (True, False))
def test_qcrit_of_a_held_capacitor(tmp_path, high):
    with held_node(tmp_path, 10.0, high) as strike_node:
        found = strike.search(strike_node)
    assert found.crossed
    assert found.qcrit == pytest.approx(10.0 * VDD / 2, rel=0.02)


def test_crossing_just_inside_and_just_past_the_largest_charge(tmp_path):
    # 99 fC and 101 fC by C VDD / 2
    with held_node(tmp_path / "inside", 99.0 / (VDD / 2), True) as strike_node:
        inside = strike.search(strike_node)
    assert inside.crossed and inside.qcrit == pytest.approx(99.0, rel=0.01)
    with held_node(tmp_path / "past", 101.0 / (VDD / 2), True) as strike_node:
        past = strike.search(strike_node)
    assert not past.crossed and past.qcrit is None and list(past.outcomes) == ["largest"]


# verdicts

def run_wave(q, node, final_node=None):
    time = np.linspace(0, 5.1e-9, 511)
    values = np.full_like(time, VDD)
    values[(time > 0.2e-9) & (time < 0.5e-9)] = node
    if final_node is not None:
        values[-1] = final_node
    return {"time": time, "v(q)": q(time), "v(n)": values}


def test_q_that_crosses_and_returns_is_not_held():
    glitch = lambda time: np.where((time > 0.3e-9) & (time < 0.4e-9), 0.9 * VDD, 0.0)
    found = strike.judge(run_wave(glitch, 0.1 * VDD), "n", "q", ["n"], 0.1, VDD)
    assert found.crossed and not found.held and not found.data_upset
    assert found.q_glitch == pytest.approx(0.1, abs=0.011)
    stays = lambda time: np.where((time > 0.3e-9) & (time < 0.4e-9), 0.49 * VDD, 0.0)
    found = strike.judge(run_wave(stays, 0.1 * VDD), "n", "q", ["n"], 0.1, VDD)
    assert found.crossed and found.held and found.q_glitch == 0


def test_storage_node_left_behind():
    quiet = lambda time: np.zeros_like(time)
    found = strike.judge(run_wave(quiet, 0.1 * VDD, final_node=0.89 * VDD), "n", "q", ["n"], 0.1, VDD)
    assert not found.held and not found.data_upset
    found = strike.judge(run_wave(quiet, 0.1 * VDD, final_node=0.4 * VDD), "n", "q", ["n"], 0.1, VDD)
    assert found.data_upset
    found = strike.judge(run_wave(quiet, 0.51 * VDD, final_node=0.91 * VDD), "n", "q", ["n"], 0.1, VDD)
    assert found.held and not found.crossed


def test_wave_without_a_probe():
    quiet = lambda time: np.zeros_like(time)
    with pytest.raises(StrikeError, match="no waveform of m"):
        strike.judge(run_wave(quiet, 0.1 * VDD), "m", "q", ["n"], 0.1, VDD)


# least and greatest figures

def case(node, qcrit, upset=None, glitch=0.0, held=True, crossed=True):
    outcome = Outcome(crossed, glitch, held, not held and upset is not None)
    return Case(node, "hold", 0, True, "n", crossed, qcrit, upset, {"largest": outcome})


@pytest.mark.parametrize("order", (1, -1))
def test_least_and_greatest_in_both_orders(order):
    cases = [case("x1", 8.0, upset=30.0, glitch=0.2, held=False), case("x2", 5.0, upset=40.0, glitch=0.1, held=False)][::order]
    found, missed = strike.figures(cases, ["x1", "x2"])
    assert found["least_qcrit_fc"] == 5.0
    assert found["least_upset_charge_fc"] == 30.0
    assert found["q_glitch_ps"] == pytest.approx(200.0)
    assert found["single_upsets"] == 2 and missed == []


def test_no_upset_reads_the_largest_charge_and_a_miss_is_counted_once():
    cases = [case("x1", 8.0), case("x2", None, crossed=False), case("x2", None, crossed=False)]
    found, missed = strike.figures(cases, ["x1", "x2"])
    assert found["least_upset_charge_fc"] == strike.LARGEST
    assert found["no_crossing"] == 1 and missed == ["x2"]
    assert strike.least([None, None], 0.0) == 0.0


def test_bisection_ends_at_the_failing_side():
    found = measure.least_passing(lambda charge: charge >= 30.0, 0.0, 100.0, 12)
    assert found == pytest.approx(30.0, abs=100 / 4096) and found >= 30.0


# the bench on a cell

def bench(tmp_path, description, netlist, name="ki_dicelat_1"):
    cell = load_cell(description, netlist)
    return Bench(cell, description, TYP, spice.header(TYP), tmp_path)


def test_nodes_found_from_the_structure(tmp_path, extracted):
    found = bench(tmp_path, ROOT / "cells/ki_dicelat_1/ki_dicelat_1.toml", extracted / "ki_dicelat_1.spice")
    assert found.storage == ["x1", "x2", "x3", "x4"]
    assert found.control == [f"gate_b{number}" for number in range(1, 5)] + [f"gate_bb{number}" for number in range(1, 5)]
    assert len(found.states()) == 2


def test_fewer_nodes_than_the_description(tmp_path, extracted):
    description = tmp_path / "ki_dicelat_1.toml"
    text = (ROOT / "cells/ki_dicelat_1/ki_dicelat_1.toml").read_text()
    description.write_text(text.replace('"gate_bb4"]', '"gate_bb4", "d_b"]'))
    with pytest.raises(StrikeError, match="fewer than"):
        bench(tmp_path, description, extracted / "ki_dicelat_1.spice")
    description.write_text(text + 'd_b = "!Q"\n')
    with pytest.raises(StrikeError, match="fewer than"):
        bench(tmp_path, description, extracted / "ki_dicelat_1.spice")


def test_each_chain_of_the_dice_holds(tmp_path, extracted):
    found = bench(tmp_path, ROOT / "cells/ki_dicelat_1/ki_dicelat_1.toml", extracted / "ki_dicelat_1.spice")
    chosen = [item for item in found.cases() if item[0].node in ("gate_b1", "gate_bb1")]
    assert len(chosen) == 4
    for index, item in enumerate(chosen):
        case = found.run(*item, index)
        assert case.crossed_at_largest and 0 < case.qcrit < strike.LARGEST, case
        assert case.upset is None and all(outcome.held for outcome in case.outcomes.values()), case


def test_netlist_without_storage(tmp_path):
    netlist = tmp_path / "buffer_cell.spice"
    netlist.write_text((CASES / "buffer_cell.spice").read_text())
    with pytest.raises(switchlevel.SwitchError, match="no storage node"):
        bench(tmp_path, CASES / "buffer_cell.toml", netlist)


def test_missing_and_garbled_netlists(tmp_path, extracted):
    description = ROOT / "cells/ki_dicelat_1/ki_dicelat_1.toml"
    with pytest.raises(CellError):
        bench(tmp_path, description, tmp_path / "absent.spice")
    garbled = tmp_path / "ki_dicelat_1.spice"
    lines = (extracted / "ki_dicelat_1.spice").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X"))
    lines[first] = lines[first].split()[0] + " gate_b GATE"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(switchlevel.SwitchError):
        bench(tmp_path, description, garbled)


def test_command_fails_without_a_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert strike.main(["ki_dicelat_1", "--corner", "typ", "--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# a second simulation of one Qcrit

def own_deck(netlist, where):
    """qint_b of sg13g2_dlhq_1 holding 1: GATE falls at 1 ns, D rises at 1.5 ns and the strike lands at
    3 ns, its charge bisected by ngspice's control language apart from the bench's code."""
    return f"""* Qcrit of qint_b of sg13g2_dlhq_1 holding 0
{spice.header(where).rstrip()}
.include {netlist}
xdut q d gate vdd vss sg13g2_dlhq_1
vvdd vdd 0 {{vdd}}
vvss vss 0 0
cq q 0 1f
vgate gate 0 pwl(0 {{vdd}} 1n {{vdd}} 1.031n 0)
vd d 0 pwl(0 0 1.5n 0 1.531n {{vdd}})
ihit xdut.qint_b vss exp(0 0 3n 5p 3n 50p)
.control
let low = 0
let high = 100e-15
let k = 0
while k < 12
  let middle = (low + high) / 2
  let peak = middle / 45e-12
  alter @ihit[exp] = [ 0 $&peak 3n 5p 3n 50p ]
  tran 2p 3.6n 0 10p
  meas tran lowest min v(xdut.qint_b) from=3n to=3.6n
  if lowest < {where.vdd / 2:g}
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
let qcrit_fc = high * 1e15
print qcrit_fc
quit
.endc
.end
"""


def test_qcrit_of_sg13g2_dlhq_1_against_a_deck_of_its_own(tmp_path, extracted):
    netlist = extracted / "sg13g2_dlhq_1.spice"
    found = bench(tmp_path / "bench", CASES / "sg13g2_dlhq_1.toml", netlist)
    chosen = [item for item in found.cases() if item[0].node == "qint_b" and item[0].stored == 0]
    assert len(chosen) == 1 and chosen[0][0].high
    ours = found.run(*chosen[0], 0).qcrit
    theirs = spice.printed(spice.run(own_deck(netlist, TYP), tmp_path / "deck"))["qcrit_fc"]
    assert ours == pytest.approx(theirs, rel=0.02)
