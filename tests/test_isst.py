from pathlib import Path

import numpy as np
import pytest

from kilt import characterise, measure, settled, spice
from kilt.cell import load_cell
from kilt.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TYP = spice.corner("typ")
BOUND_NA = 50


def bench(description, netlist, folder):
    cell = load_cell(description, netlist)
    entries = characterise.states(cell)
    printed = spice.run(settled.deck(cell, TYP, entries, spice.header(TYP)), folder)
    return cell, entries, printed


@pytest.fixture(scope="module")
def isst(extracted):
    return ROOT / "cells/ki_isst_1/ki_isst_1.toml", extracted / "ki_isst_1.spice"


def test_worst_in_both_orders():
    assert settled.worst({"!A&!B&!Y": 9.0, "A&B&Y": 1.0, "A&!B&Y": 2.0}) == ("!A&!B&!Y", 9.0)
    assert settled.worst({"A&B&Y": 1.0, "A&!B&Y": 2.0, "!A&!B&!Y": 9.0}) == ("!A&!B&!Y", 9.0)
    with pytest.raises(CharacteriseError):
        settled.worst({})


def test_own_core_meets_the_bound(isst, tmp_path):
    cell, entries, printed = bench(*isst, tmp_path)
    _, worst = settled.worst(settled.currents(cell, entries, printed, TYP.vdd))
    assert 0 < worst < BOUND_NA


def test_textbook_core_fails_the_bound(tmp_path):
    cell, entries, printed = bench(CASES / "textbook_isst.toml", CASES / "textbook_isst.spice", tmp_path)
    when, worst = settled.worst(settled.currents(cell, entries, printed, TYP.vdd))
    assert worst > 1000
    assert when in ("A&!B&!Y", "!A&B&Y")


def test_garbled_output(tmp_path):
    cell, entries, printed = bench(CASES / "textbook_isst.toml", CASES / "textbook_isst.spice", tmp_path)
    with pytest.raises(CharacteriseError, match="printed no"):
        settled.currents(cell, entries, "", TYP.vdd)
    cut = "\n".join(line for line in printed.splitlines() if not line.startswith("s3_current_vvdd_3"))
    with pytest.raises(CharacteriseError, match="printed no s3_current_vvdd_3"):
        settled.currents(cell, entries, cut, TYP.vdd)
    garbled = printed.replace("s2_level_y =", "s2_level_y = volts")
    with pytest.raises(CharacteriseError, match="printed no s2_level_y"):
        settled.currents(cell, entries, garbled, TYP.vdd)


def test_state_on_the_other_value(tmp_path):
    cell, entries, printed = bench(CASES / "textbook_isst.toml", CASES / "textbook_isst.spice", tmp_path)
    copy = next(index for index, entry in enumerate(entries) if entry[3] == 1)
    lines = [f"s{copy}_level_y = 0.01" if line.startswith(f"s{copy}_level_y ") else line for line in printed.splitlines()]
    with pytest.raises(settled.StateLost, match=f"state {entries[copy][0]}: Y"):
        settled.currents(cell, entries, "\n".join(lines), TYP.vdd)


def hysteresis_deck(netlist):
    body = (ROOT / "cells/ki_isst_1/hysteresis.sp").read_text().split("\n", 1)[1]
    return "* ki_isst_1 hysteresis\n" + spice.header(TYP) + f".include {netlist}\n" + body


def test_hysteresis_against_slow_ramp(isst, tmp_path):
    found = spice.printed(spice.run(hysteresis_deck(isst[1]), tmp_path / "dc"))
    rising, falling = found["rising_v"], found["falling_v"]

    # the tied inputs ramp over 2 us each way, slow enough to follow the DC curve
    lines = ["* slow ramp", spice.header(TYP).rstrip(), f".include {isst[1]}", "xdut y in in vdd vss ki_isst_1"]
    lines += ["vin in 0 pwl(0 0 2u {vdd} 2.2u {vdd} 4.2u 0)", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 1n 4.2u 0 2n", "wrdata ramp.txt v(in) v(y)"]
    lines += ["quit", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path / "ramp")
    wave = spice.waveforms(tmp_path / "ramp" / "ramp.txt")
    time, level = wave["time"], wave["v(y)"]
    up = measure.value_at(time, wave["v(in)"], measure.crossing(time, level, TYP.vdd / 2, True))
    down = measure.value_at(time, wave["v(in)"], measure.crossing(time, level, TYP.vdd / 2, False, after=2.2e-6))

    # thresholds lie further apart than the tolerance, so swapped ones would fail
    assert rising - falling > 0.1
    assert up == pytest.approx(rising, abs=0.01)
    assert down == pytest.approx(falling, abs=0.01)
    assert np.isfinite(found["hysteresis_mv"])
