import random
import re
from pathlib import Path

import pytest

from kilt import switchlevel
from kilt.switchlevel import Analysis, Network, SwitchError, analyse, figures, read_netlist, worse

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
MATRIX = ROOT / "cells/ki_mtxlat_1/ki_mtxlat_1.spice"
MATRIX_DESCRIPTION = ROOT / "cells/ki_mtxlat_1/ki_mtxlat_1.toml"
DICE_DESCRIPTION = ROOT / "cells/ki_dicelat_1/ki_dicelat_1.toml"


def printed(analysis):
    return dict(figures(analysis)[0])


def nets(analysis, *names):
    return tuple(sorted(analysis.network.index[name] for name in names))


@pytest.fixture(scope="module")
def matrix():
    return analyse(MATRIX, MATRIX_DESCRIPTION, "ki_mtxlat_1")


@pytest.fixture(scope="module")
def dice(extracted):
    return analyse(extracted / "ki_dicelat_1.spice", DICE_DESCRIPTION)


# outcomes and values

def test_worse_in_both_orders():
    assert worse("undecided", "unrecovered") == "unrecovered"
    assert worse("unrecovered", "undecided") == "unrecovered"
    assert worse("recovered", "undecided") == "undecided"
    assert worse("undecided", "recovered") == "undecided"


def test_values_with_units():
    assert switchlevel.si_value("640.00n") == pytest.approx(640e-9)
    assert switchlevel.si_value("1.12u") == pytest.approx(1.12e-6)
    assert switchlevel.si_value("57f") == pytest.approx(57e-15)
    with pytest.raises(SwitchError):
        switchlevel.si_value("wide")


# the model

def test_inverter_pair_with_a_floating_node():
    ports, devices = read_netlist(CASES / "floating_pair.spice", "floating_pair")
    network = Network(ports, devices, ["A", "B"])
    index = network.index
    for stored in (0, 1):
        for kept in (0, 1):
            values = network.fresh({"a": 0, "b": 0})
            values[index["q"]], values[index["qb"]], values[index["f"]] = stored, 1 - stored, kept
            network.settle(values)
            assert (values[index["q"]], values[index["qb"]]) == (stored, 1 - stored)
            assert values[index["f"]] == kept
            assert values[index["y"]] == 1 - kept
            assert network.floating(values) == [index["f"]]

    # joined to q, f follows it: a 0 passes strongly, a 1 only weakly but with nothing against it
    values = network.fresh({"a": 1, "b": 0})
    values[index["q"]], values[index["qb"]], values[index["f"]] = 1, 0, 0
    network.settle(values)
    assert values[index["f"]] == 1
    assert network.floating(values) == []


def test_schmitt_trigger_output_restored():
    ports, devices = read_netlist(MATRIX, "kilt_isst")
    analysis = Analysis(Network(ports, devices, ["A", "B"]), "celement", output="Y")
    output = analysis.network.index["y"]
    assert analysis.storage == [output]
    for state in analysis.states:
        if not state.hold:
            assert analysis.outcome(state, (output,)) == "recovered", state.label


def test_keeper_is_weak():
    ports, devices = read_netlist(CASES / "textbook_isst.spice", "textbook_isst")
    keepers = [device.name for device in devices if device.weak]
    assert keepers == ["x6", "x7"]


# static paths

def test_textbook_isst_has_static_paths():
    analysis = analyse(CASES / "textbook_isst.spice", CASES / "textbook_isst.toml")
    found = printed(analysis)
    assert found["static_paths"] > 0
    paths, _ = analysis.static_paths()
    labels = [label for label, _ in paths]
    assert "A=1 B=0 Y=0" in labels and "A=0 B=1 Y=1" in labels


@pytest.mark.parametrize("cell", ["ki_cel2_1", "ki_isst_1", "ki_dicelat_1"])
def test_own_cells_have_no_static_path(cell, extracted):
    analysis = analyse(extracted / f"{cell}.spice", ROOT / f"cells/{cell}/{cell}.toml")
    assert printed(analysis)["static_paths"] == 0


def textbook_matrix(folder):
    text = MATRIX.read_text()
    text = text.replace("MN2 stack_n B feed_n VSS", "MN2 stack_n Y VDD VSS")
    text = text.replace("MP2 stack_p B feed_p VDD", "MP2 stack_p Y VSS VDD")
    text = re.sub(r"^MN3 feed_n .*\n|^MP3 feed_p .*\n", "", text, flags=re.M)
    path = folder / "textbook_matrix.spice"
    path.write_text(text)
    return path


def test_matrix_hold_states_with_textbook_isst(matrix, tmp_path):
    assert printed(matrix)["static_paths"] == 0
    analysis = analyse(textbook_matrix(tmp_path), MATRIX_DESCRIPTION, "ki_mtxlat_1")
    paths, _ = analysis.static_paths()
    assert paths
    assert all(label.startswith("hold") for label, _ in paths)
    assert all(device.startswith("xb4/") for _, path in paths for device in path)


# storage and control nodes from the structure

def test_nodes_found_without_names(matrix, dice):
    assert matrix.label(matrix.storage) == " ".join(f"{column}{row}" for column in "abcde" for row in range(1, 5))
    assert matrix.label(matrix.control) == "gate_b1 gate_b2 gate_bb1 gate_bb2"
    assert dice.label(dice.storage) == "x1 x2 x3 x4"
    assert dice.label(dice.control) == "gate_b1 gate_b2 gate_b3 gate_b4 gate_bb1 gate_bb2 gate_bb3 gate_bb4"


def renumbered(path, cell, folder, seed):
    """The netlist of cell written flat, with every inner net given a shuffled number."""
    ports, devices = read_netlist(path, cell)
    inner = sorted({net for device in devices for net in (device.drain, device.gate, device.source)} - set(ports))
    numbers = list(range(len(inner)))
    random.Random(seed).shuffle(numbers)
    name = {net: f"n{number}" for net, number in zip(inner, numbers)}
    name.update({port: port for port in ports})
    lines = [f"* {cell} renumbered", f".subckt {cell} {' '.join(ports)}"]
    for number, device in enumerate(devices):
        body = "VSS" if device.kind == "n" else "VDD"
        model = "sg13_lv_nmos" if device.kind == "n" else "sg13_lv_pmos"
        length = "0.5u" if device.weak else "0.13u"
        terminals = " ".join(name[net] for net in (device.drain, device.gate, device.source))
        lines.append(f"X{number} {terminals} {body} {model} w=0.42u l={length}")
    lines.append(".ends")
    target = folder / f"{cell}_renumbered.spice"
    target.write_text("\n".join(lines) + "\n")
    return target


def test_renumbered_nets_give_the_same_figures(matrix, dice, extracted, tmp_path):
    again = analyse(renumbered(MATRIX, "ki_mtxlat_1", tmp_path, 7), MATRIX_DESCRIPTION, "ki_mtxlat_1")
    assert printed(again) == printed(matrix)
    assert all(re.fullmatch(r"n\d+", name) for name in again.label(again.storage).split())
    again = analyse(renumbered(extracted / "ki_dicelat_1.spice", "ki_dicelat_1", tmp_path, 3), DICE_DESCRIPTION)
    assert printed(again) == printed(dice)


# upsets

def test_dice_single_upsets_undecided(dice):
    singles = dice.upsets([(net,) for net in dice.storage])
    assert len(singles) == 8
    assert set(singles.values()) == {"undecided"}


def test_dice_pairs_that_fail(dice):
    pairs = dice.upsets([nets(dice, "x1", "x3"), nets(dice, "x2", "x4"), nets(dice, "x1", "x2")])
    for stored in (0, 1):
        assert pairs[(nets(dice, "x1", "x3"), stored)] == "unrecovered"
        assert pairs[(nets(dice, "x2", "x4"), stored)] == "unrecovered"
        assert pairs[(nets(dice, "x1", "x2"), stored)] == "undecided"


def test_dice_single_gate_chain():
    # the first ki_dicelat_1, whose one GATE chain switched all four transmission gates
    found = printed(analyse(CASES / "ki_dicelat_1_single_chain.spice", DICE_DESCRIPTION))
    assert found["control_nodes"] == 2
    assert found["control_unrecovered"] == 4
    assert found["unrecovered"] == found["snu_unrecovered"] + found["dnu_unrecovered"] + found["tnu_unrecovered"]


@pytest.mark.xfail(
    strict=True,
    reason="listed miss: a strike on one chain writes D into one storage node only, but every single storage upset "
    "of the DICE is a fight of equal strength that the switch level leaves undecided, so the 16 control upsets "
    "print 12 undecided; the strike bench judges them in ngspice",
)
def test_dice_one_chain_for_each_gate(dice):
    assert printed(dice)["control_nodes"] == 8
    assert printed(dice)["control_unrecovered"] == 0


def test_matrix_recovers(matrix):
    found = printed(matrix)
    assert found["storage_nodes"] == 20
    assert found["unrecovered"] == 0
    assert found["control_unrecovered"] == 0
    assert found["floating_nodes"] == 0


def test_matrix_both_chains_struck_together(matrix):
    single = matrix.upsets([nets(matrix, name) for name in ("gate_b1", "gate_b2")], opposite_only=True)
    assert set(single.values()) == {"recovered"}
    both = matrix.upsets([nets(matrix, "gate_b1", "gate_b2")], opposite_only=True)
    assert "unrecovered" in both.values()


def test_matrix_triple_upset_left_wrong(matrix):
    state = next(state for state in matrix.hold_states() if state.stored == 1)
    upset = nets(matrix, "a1", "a2", "a3", "a4")
    assert matrix.outcome(state, upset) == "unrecovered"
    index = matrix.network.index
    assert state.values[index["q"]] == 1 and state.values[index["a1"]] == 0


# inputs that must fail

def test_missing_netlist(tmp_path):
    with pytest.raises(SwitchError, match="no netlist"):
        analyse(tmp_path / "absent.spice", MATRIX_DESCRIPTION, "ki_mtxlat_1")
    with pytest.raises(SwitchError, match="no subcircuit"):
        analyse(MATRIX, MATRIX_DESCRIPTION, "ki_nokit_1")


@pytest.mark.parametrize(
    "line",
    ["X9 q qb VSS", "X9 q qb VSS VSS sg13_lv_resistor w=1u l=1u", "X9 q qb VSS VSS sg13_lv_nmos w=0.42u", "V1 q 0 1.2", "+ w=1u"],
)
def test_garbled_netlist(line, tmp_path):
    text = (CASES / "floating_pair.spice").read_text()
    if line.startswith("+"):
        text = line + "\n" + text
    else:
        text = text.replace(".ends floating_pair", f"{line}\n.ends floating_pair")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(SwitchError):
        read_netlist(path, "floating_pair")


def test_no_storage_node():
    with pytest.raises(SwitchError, match="no storage node"):
        analyse(CASES / "buffer_cell.spice", CASES / "buffer_cell.toml")


def test_bench_exit_status(tmp_path, capsys):
    assert switchlevel.main(["ki_mtxlat_1", "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert switchlevel.main(["buffer_cell", "--netlist", str(CASES / "buffer_cell.spice"), "--descriptions", str(CASES)]) == 1
    assert switchlevel.main(["ki_mtxlat_1", "--netlist", str(MATRIX)]) == 0
    out = capsys.readouterr().out
    assert "unrecovered = 0\n" in out and "control_unrecovered = 0\n" in out



def test_resistor_pieces_are_one_net(tmp_path):
    text = (CASES / "floating_pair.spice").read_text()
    text = text.replace("X2 qb q VSS", "X2 qb q__1 VSS").replace(".ends floating_pair", "R0 q__1 q 12.5\n.ends floating_pair")
    path = tmp_path / "pieces.spice"
    path.write_text(text)
    _, devices = read_netlist(path, "floating_pair")
    assert {device.gate for device in devices} == {"qb", "q", "a", "f"}
    _, whole = read_netlist(CASES / "floating_pair.spice", "floating_pair")
    assert sorted(devices, key=lambda device: device.name) == sorted(whole, key=lambda device: device.name)
