from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from kilt import characterise, measure, spice, verilog
from kilt.cell import CellError, load_cell
from kilt.characterise import CharacteriseError
from kilt.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TYP = spice.corner("typ")


@pytest.fixture(scope="module")
def latch(extracted):
    return load_cell(CASES / "sg13g2_dlhq_1.toml", extracted / "sg13g2_dlhq_1.spice")


@pytest.fixture(scope="module")
def dice(extracted):
    return load_cell(ROOT / "cells/ki_dicelat_1/ki_dicelat_1.toml", extracted / "ki_dicelat_1.spice")


@pytest.fixture(params=["latch", "dice"])
def any_latch(request):
    return request.getfixturevalue(request.param)


@pytest.fixture(scope="module")
def celement(extracted):
    return load_cell(ROOT / "cells/ki_cel2_1/ki_cel2_1.toml", extracted / "ki_cel2_1.spice")


def kit_cell(kit_liberty, name):
    _, cell = verilog.read_cell(kit_liberty, name)
    return cell


def liberty_table(cell, pin, related, timing_type, table):
    for group in cell.get_group("pin", pin).get_groups("timing"):
        if str(group["related_pin"]).strip('"') == related and str(group["timing_type"]) == timing_type:
            return group.get_group(table)
    pytest.fail(f"no {timing_type} {table} of {pin} from {related}")


def liberty_value(table, first, second=None):
    values = np.asarray(table.get_array("values"))
    rows = [float(value) for value in np.asarray(table.get_array("index_1")).ravel()]
    row = rows.index(first)
    if second is None:
        return float(values[0][row]) if values.shape[0] == 1 else float(values[row][0])
    columns = [float(value) for value in np.asarray(table.get_array("index_2")).ravel()]
    return float(values[row][columns.index(second)])


# corners and files

def test_unknown_corner():
    with pytest.raises(SpiceError, match="nokit_corner"):
        spice.corner("nokit_corner")
    assert characterise.main(["ki_cel2_1", "--corner", "nokit_corner"]) == 1


def test_garbled_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]]\nname = 'typ'\n")
    with pytest.raises(SpiceError, match="no readable corner"):
        spice.corners(limits)
    limits.write_text("corner = [")
    with pytest.raises(SpiceError):
        spice.corners(limits)


def test_waveform_files(tmp_path):
    with pytest.raises(SpiceError, match="no waveform file"):
        spice.waveforms(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(y)\n0 0\n1e-9 zero\n")
    with pytest.raises(SpiceError, match="unreadable"):
        spice.waveforms(garbled)
    garbled.write_text("time v(y) v(a)\n0 0\n1e-9 1.2\n")
    with pytest.raises(SpiceError):
        spice.waveforms(garbled)


def test_printed_values():
    text = "Circuit: x\ns0_level_y = 1.19999\nnot a value = here\ns0_current_vvdd_0 = -2.5e-10\n"
    assert spice.printed(text) == {"s0_level_y": 1.19999, "s0_current_vvdd_0": -2.5e-10}


def test_cell_descriptions(tmp_path, extracted):
    netlist = extracted / "ki_cel2_1.spice"
    with pytest.raises(CellError, match="unreadable"):
        load_cell(tmp_path / "absent.toml", netlist)
    description = tmp_path / "ki_cel2_1.toml"
    description.write_text('kind = "flipflop"\ninputs = ["A", "B"]\noutput = "Y"\n')
    with pytest.raises(CellError, match="kind"):
        load_cell(description, netlist)
    description.write_text('kind = "celement"\ninputs = ["A", "B"]\noutput = "Y"\n[storage]\nnosuch = "!Y"\n')
    with pytest.raises(CellError, match="no net nosuch"):
        load_cell(description, netlist)
    description.write_text('kind = "celement"\ninputs = ["A", "B"]\noutput = "Y"\n[storage]\nstate_b = "!A"\n')
    with pytest.raises(CellError, match="must follow Y"):
        load_cell(description, netlist)
    with pytest.raises(CellError, match="no netlist"):
        load_cell(ROOT / "cells/ki_cel2_1/ki_cel2_1.toml", tmp_path / "absent.spice")


def test_settle_allowance(tmp_path, extracted):
    netlist = extracted / "ki_cel2_1.spice"
    description = tmp_path / "ki_cel2_1.toml"
    base = 'kind = "celement"\ninputs = ["A", "B"]\noutput = "Y"\n'
    description.write_text(base)
    assert load_cell(description, netlist).settle == 0.6
    description.write_text(base + "settle_ns = 0.001\n")
    assert load_cell(description, netlist).settle == 0.001
    for value, message in (("0", "positive"), ("-1.2", "positive"), ('"long"', "unreadable settle_ns")):
        description.write_text(base + f"settle_ns = {value}\n")
        with pytest.raises(CellError, match=message):
            load_cell(description, netlist)
    assert load_cell(ROOT / "cells/ki_mtxlat_1/ki_mtxlat_1.toml", ROOT / "cells/ki_mtxlat_1/ki_mtxlat_1.spice").settle == 1.2
    # typ at 1.20 V takes the allowance as it is, the other corners 1.6 times it
    assert characterise.settle_time(0.1, TYP, 1.2) == pytest.approx(1.2 + 1.6)
    assert characterise.settle_time(0.1, spice.corner("slow"), 1.2) == pytest.approx(1.6 * (1.2 + 1.6))


# failed measurements

def test_stuck_output_names_the_point(tmp_path):
    cell = load_cell(CASES / "stuck_celement.toml", CASES / "stuck_celement.spice")
    with pytest.raises(CharacteriseError, match=r"stuck_celement at typ, A slew 0.0966 load 0.0234: output rise"):
        characterise.arc_job(cell, TYP, tmp_path, "A", slews=(0.0966,), loads=(0.0234,))


def test_state_that_did_not_hold(celement):
    entries = characterise.states(celement)
    values = {}
    for copy, (_, _, last, bit) in enumerate(entries):
        values[f"s{copy}_level_y"] = bit * TYP.vdd
        values[f"s{copy}_level_state_b"] = (1 - bit) * TYP.vdd
        for source in [f"vvdd_{copy}", f"va_{copy}", f"vb_{copy}"]:
            values[f"s{copy}_current_{source}"] = -1e-10
    assert len(characterise.leakage_power(celement, TYP, entries, values)) == 6

    flipped = dict(values, s2_level_y=(1 - entries[2][3]) * TYP.vdd)
    with pytest.raises(CharacteriseError, match=f"state {entries[2][0]}: Y, state_b|state {entries[2][0]}: Y"):
        characterise.leakage_power(celement, TYP, entries, flipped)
    del values["s3_current_va_3"]
    with pytest.raises(CharacteriseError, match="no current for va_3"):
        characterise.leakage_power(celement, TYP, entries, values)


# second sources

def drive_slopes(cell, folder):
    """ns/pF to reach VDD/2 from either rail, from the output's DC drive current.

    The output is held by a source while the inputs all sit high (output high) or, for a latch, D
    low with GATE high (output low).
    """
    high = {pin: "vdd" for pin in cell.inputs}
    low = {pin: ("vdd" if pin == cell.enable else "vss") for pin in cell.inputs}
    lines = [spice.header(TYP).rstrip(), f".include {cell.netlist}"]
    for name, levels in (("up", high), ("down", low)):
        nodes = {**levels, "VDD": "vdd", "VSS": "vss", cell.output: f"out_{name}"}
        lines += [f"x{name} {' '.join(nodes[port] for port in cell.ports)} {cell.name}", f"v{name} out_{name} 0 0"]
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += ["dc vup 0 1.2 0.01", "wrdata up.txt i(vup)", "dc vdown 0 1.2 0.01", "wrdata down.txt i(vdown)"]
    lines += ["quit", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder)
    slopes = {}
    for name, side in (("up", "rise"), ("down", "fall")):
        wave = spice.waveforms(Path(folder) / f"{name}.txt")
        volts, current = wave["v-sweep"], np.abs(wave[f"i(v{name})"])
        span = volts <= TYP.vdd / 2 + 1e-9 if name == "up" else volts >= TYP.vdd / 2 - 1e-9
        slopes[side] = np.trapezoid(1 / current[span], volts[span]) * 1e-3
    return slopes


@pytest.mark.parametrize("name, related", [("celement", "A"), ("dice", "D")])
def test_delay_against_drive_current(name, related, request, tmp_path):
    cell = request.getfixturevalue(name)
    hand = drive_slopes(cell, tmp_path / "drive")

    # rise and fall differ by more than the tolerance, so a swap would fail
    assert abs(hand["rise"] / hand["fall"] - 1) > 0.04
    loads = (0.18, 0.3)
    found = characterise.arc_job(cell, TYP, tmp_path / "arc", related, slews=(0.0186,), loads=loads)
    for side in ("rise", "fall"):
        delays = found["tables"][side]["delay"][0]
        slope = (delays[1] - delays[0]) / (loads[1] - loads[0])
        assert slope == pytest.approx(hand[side], rel=0.02), side


def average_power(cell, wave, copy, last, start, stop):
    time = wave["time"] * 1e9
    power = 0.0
    for source, level in [(f"vvdd_{copy}", 1)] + [(f"v{pin.lower()}_{copy}", last[pin]) for pin in cell.inputs]:
        power -= level * TYP.vdd * measure.integral(time, wave[f"i({source})"], start, stop) / (stop - start)
    return power * 1e12


def test_leakage_against_long_transient(any_latch, tmp_path):
    cell = any_latch
    entries = characterise.states(cell)
    found = {entry["when"]: entry["power"] for entry in characterise.leakage_job(cell, TYP, tmp_path / "op")["leakage"]}
    copy = [when for when, *_ in entries].index("!D&!GATE&Q")
    last = entries[copy][2]

    long = characterise.leakage_transient(cell, TYP, entries, tmp_path / "long", 20000.0, 20.0)
    settled = average_power(cell, long, copy, last, 15000.0, 20000.0)
    assert found["!D&!GATE&Q"] == pytest.approx(settled, rel=0.03)

    # stack nodes settle over microseconds, so 20 ns after the last change reads high
    if cell.name == "sg13g2_dlhq_1":
        short = characterise.leakage_transient(cell, TYP, entries, tmp_path / "short", 30.0, 0.05)
        early = average_power(cell, short, copy, last, 22.0, 27.0)
        assert early > 2 * found["!D&!GATE&Q"]


def one_point(cell, folder):
    """D to Q and GATE to Q at 0.0966 ns and 0.0234 pF, setup and hold at 0.0186 ns."""
    calls = {}
    for related in (cell.data, cell.enable):
        calls[related] = lambda related=related: characterise.arc_job(
            cell, TYP, folder / related, related, slews=(0.0966,), loads=(0.0234,)
        )
    for rising in (True, False):
        side = "rise" if rising else "fall"
        calls[side] = lambda rising=rising, side=side: characterise.constraint_job(cell, TYP, folder / side, rising, slews=(0.0186,))
    with ThreadPoolExecutor() as pool:
        return dict(zip(calls, pool.map(lambda call: call(), calls.values())))


def differences(cell, found, reference, agrees):
    misses = []
    for related, timing_type in (("D", "combinational"), ("GATE", "rising_edge")):
        for side, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
            ours = found[related]["tables"][side]["delay"][0][0]
            theirs = liberty_value(liberty_table(reference, "Q", related, timing_type, table), 0.0966, 0.0234)
            if not agrees(ours, theirs, False):
                misses.append(f"{related} {table}: {ours:.4f} against {theirs:.4f}")
    for kind in ("setup", "hold"):
        for side in ("rise", "fall"):
            ours = found[side][kind][0][0]
            theirs = liberty_value(liberty_table(reference, "D", "GATE", f"{kind}_falling", f"{side}_constraint"), 0.0186, 0.0186)
            if not agrees(ours, theirs, True):
                misses.append(f"{kind} {side}: {ours:.4f} against {theirs:.4f}")
    return misses


def test_latch_path_against_the_kit(latch, kit_liberty, tmp_path):
    found = one_point(latch, tmp_path)
    assert not differences(latch, found, kit_cell(kit_liberty, "sg13g2_dlhq_1"), characterise.agrees_with_kit)


def test_latch_path_reproduces_the_library(dice, tmp_path):
    found = one_point(dice, tmp_path)
    _, reference = verilog.read_cell(ROOT / "lib/kilt_typ_1p20V_25C.lib", "ki_dicelat_1")

    def agrees(ours, theirs, constraint):
        return abs(ours - theirs) <= max(0.01 * abs(theirs), 0.0005)

    assert not differences(dice, found, reference, agrees)
