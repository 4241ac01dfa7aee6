import pytest

from kilt import latchsim, spice, switchlevel
from kilt.seu import strike

CORNERS = ("typ", "slow", "hot")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every run of this file at once, one ngspice process each; the figures print under pytest -s."""
    sizings, strikes = latchsim.everything(tmp_path_factory.mktemp("latchsim"), CORNERS)
    print("\n" + "\n".join(latchsim.report(sizings, strikes)))
    return {found["corner"]: found for found in sizings}, {(found["cell"], found["nodes"], found["bit"]): found for found in strikes}


def test_transistor_count():
    # 4 GATE inverters, the D inverter, 8 transmission gates, 15 C-elements, the ISST and the Q C-element
    assert latchsim.transistors(latchsim.MATRIX) == 8 + 2 + 16 + 60 + 8 + 8
    # four GATE chains, the D inverters, four transmission gates, the core and the Q C-element
    assert latchsim.transistors(latchsim.DICE) == 16 + 4 + 8 + 8 + 8


# sizing

@pytest.mark.parametrize("corner", CORNERS)
def test_q_follows_d(runs, corner):
    found = runs[0][corner]
    assert found["followed"] == {"rise": True, "fall": True}
    assert found["delay"]["rise"] > 0
    assert found["delay"]["fall"] > 0


@pytest.mark.parametrize("bit", (0, 1))
@pytest.mark.parametrize("corner", CORNERS)
def test_hold_against_d(runs, corner, bit):
    found = runs[0][corner]["hold"][bit]
    assert found["unsettled"] == []
    assert found["q_excursion"] < 0.1 * spice.corner(corner).vdd


# strikes in hold

def test_injected_charge(runs):
    for found in runs[1].values():
        for node in found["nodes"]:
            assert found["charge"][node] == pytest.approx(latchsim.CHARGE, rel=0.01), (found["cell"], found["bit"], node)
            assert found["peak"][node] == pytest.approx(strike.peak_current(latchsim.CHARGE * 1e15), rel=0.02), (found["cell"], found["bit"], node)


@pytest.mark.parametrize("bit", (0, 1))
def test_matrix_triple_recovers(runs, bit):
    found = runs[1][(latchsim.MATRIX, ("a1", "b2", "c3"), bit)]
    assert found["before"] == []
    # struck nodes must pass mid-rail, or the recovery proves nothing
    assert all(found["excursion"][node] > 0.5 * found["vdd"] for node in found["nodes"])
    assert found["unsettled"] == []
    assert found["verdict"] == found["switch"] == "recovered"


@pytest.mark.parametrize("bit", (0, 1))
def test_dice_pair_flips(runs, bit):
    found = runs[1][(latchsim.DICE, ("x1", "x3"), bit)]
    assert found["before"] == []
    assert "Q" in found["unsettled"]
    assert found["verdict"] == found["switch"] == "unrecovered"


@pytest.mark.parametrize("bit", (0, 1))
@pytest.mark.parametrize("node", ("a1", "e1"))
def test_matrix_single_strike_keeps_q(runs, node, bit):
    found = runs[1][(latchsim.MATRIX, (node,), bit)]
    assert found["before"] == []
    assert found["excursion"][node] > 0.5 * found["vdd"]
    assert found["q_wrong"] == 0
    assert found["verdict"] == "recovered"


# missing and garbled inputs

def test_missing_cell(tmp_path):
    with pytest.raises(OSError):
        latchsim.schematic("nokit_latch", tmp_path)
    with pytest.raises(switchlevel.SwitchError):
        latchsim.transistors("nokit_latch")


def test_garbled_netlist_stops_the_run(tmp_path):
    cell = latchsim.schematic(latchsim.MATRIX, tmp_path / "cell")
    cell.netlist.write_text(cell.netlist.read_text().replace("kilt_ce2", "kilt_nokit", 3))
    where = spice.corner("typ")
    sources = {cell.data: [(0.0, 0.0)], cell.enable: [(0.0, where.vdd)]}
    with pytest.raises(spice.SpiceError):
        latchsim.simulate(cell, where, sources, 1.0, 0.01, tmp_path / "run")


def test_wave_without_a_storage_node(tmp_path):
    cell = latchsim.schematic(latchsim.MATRIX, tmp_path)
    wave = {"time": [0.0, 1.0], "v(q)": [0.0, 0.0]}
    with pytest.raises(KeyError):
        latchsim.levels(cell, wave, 0.5)
