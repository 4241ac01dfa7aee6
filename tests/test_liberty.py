import functools
import json
import operator
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from kilt import liberty

CASES = Path(__file__).parent / "cases"
CELEMENT = CASES / "record_celement.json"
LATCH = CASES / "record_latch.json"
SLOW = {"name": "slow", "process": "ss", "vdd": 1.08, "temp": 125}
DELETE = object()


def record(path):
    return json.loads(path.read_text())


def altered(folder, case, path, value=DELETE):
    data = record(case)
    *parents, last = path
    target = functools.reduce(operator.getitem, parents, data)
    if value is DELETE:
        del target[last]
    else:
        target[last] = value
    output = folder / f"altered_{case.name}"
    output.write_text(json.dumps(data))
    return output


def attribute(text, name):
    return float(re.search(rf"^\s*{name} : (\S+);$", text, re.M)[1])


@pytest.fixture(scope="module")
def library():
    return parse_liberty(liberty.write_library([CELEMENT, LATCH], "typ"))


def test_leakage(library):
    for case in (CELEMENT, LATCH):
        data = record(case)
        cell = library.get_group("cell", data["cell"])
        powers = [entry["power"] for entry in data["leakage"]]
        assert cell["cell_leakage_power"] == pytest.approx(sum(powers) / len(powers), rel=1e-5)
        groups = cell.get_groups("leakage_power")
        assert [(group["value"], group["when"].value) for group in groups] == [(entry["power"], entry["when"]) for entry in data["leakage"]]


def test_statetable(library):
    cell = library.get_group("cell", "ki_cel2_1")
    table = cell.get_group("statetable")
    assert table.args == ["A B", "IQ"]
    rows = [" ".join(row.split()) for row in table["table"].value.replace("\\\n", "").split(",")]
    assert rows == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    output = cell.get_group("pin", "Y")
    assert output["state_function"] == "IQ" and output["internal_node"] == "IQ"


def test_split_arcs(library):
    output = library.get_group("cell", "ki_cel2_1").get_group("pin", "Y")
    timing = [(group["related_pin"].value, group["when"].value, group["sdf_cond"].value, [table.group_name for table in group.groups])
              for group in output.get_groups("timing")]
    assert timing == [("A", "B", "B", ["cell_rise", "rise_transition"]), ("A", "!B", "!B", ["cell_fall", "fall_transition"]),
                      ("B", "A", "A", ["cell_rise", "rise_transition"]), ("B", "!A", "!A", ["cell_fall", "fall_transition"])]
    power = [(group["when"].value, [table.group_name for table in group.groups]) for group in output.get_groups("internal_power")]
    assert power == [("B", ["rise_power"]), ("!B", ["fall_power"]), ("A", ["rise_power"]), ("!A", ["fall_power"])]


def test_tables_round_trip(library):
    data = record(CELEMENT)
    fall = library.get_group("cell", "ki_cel2_1").get_group("pin", "Y").get_groups("timing")[3]
    assert np.allclose(fall.get_group("cell_fall").get_array("values"), data["arcs"][1]["fall"]["delay"], rtol=1e-4, atol=0)
    assert np.allclose(fall.get_group("cell_fall").get_array("index_2"), data["delay_index"]["load"], rtol=1e-4, atol=0)
    power = library.get_group("cell", "ki_cel2_1").get_group("pin", "Y").get_groups("internal_power")[0]
    assert np.allclose(power.get_group("rise_power").get_array("values"), data["arcs"][0]["rise"]["energy"], rtol=1e-4, atol=0)


def test_latch(library):
    data = record(LATCH)
    cell = library.get_group("cell", "ki_dicelat_1")
    group = cell.get_group("latch")
    assert group.args == ["IQ", "IQN"] and group["data_in"] == "D" and group["enable"] == "GATE"
    assert cell.get_group("pin", "Q")["function"] == "IQ"

    gate = cell.get_group("pin", "GATE")
    assert gate["clock"] == "true"
    width = gate.get_group("timing")
    assert (width["related_pin"], width["timing_type"]) == ("GATE", "min_pulse_width")
    assert np.allclose(width.get_group("rise_constraint").get_array("values"), [data["pulse_width"]["high"]], rtol=1e-4)

    hold = cell.get_group("pin", "D").get_groups("timing")[1]
    assert (hold["related_pin"], hold["timing_type"], hold["sdf_edges"]) == ("GATE", "hold_falling", "both_edges")
    assert np.allclose(hold.get_group("fall_constraint").get_array("values"), data["constraints"][1]["fall"], rtol=1e-4)
    assert gate["capacitance"] == pytest.approx(sum(data["pins"]["GATE"].values()) / 2, rel=1e-5)


def test_header(library):
    assert library.args == ["kilt_typ_1p20V_25C"]
    assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    units = {name: library[name] for name in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit")}
    assert units == {"current_unit": "1uA", "leakage_power_unit": "1pW", "pulling_resistance_unit": "1kohm", "time_unit": "1ns", "voltage_unit": "1V"}
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert library[name] == 50
    for name, value in (("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_fall", 80), ("slew_derate_from_library", 1)):
        assert library[name] == value
    conditions = library.get_group("operating_conditions", "kilt_typ_1p20V_25C")
    assert (conditions["temperature"], conditions["voltage"]) == (25, 1.2)
    assert library["default_operating_conditions"] == "kilt_typ_1p20V_25C"


def test_header_copies_kit(kit_liberty):
    ours = liberty.write_library([CELEMENT], "typ")
    kit = kit_liberty.read_text()[:4000]
    names = re.findall(r"^  (\w+_unit|\w+_pct_\w+|slew_derate_from_library|nom_\w+|default_max_\w+|default_input_pin_cap) : ([^;]+);", kit, re.M)
    assert len(names) >= 20
    for name, value in names:
        assert f"\n  {name} : {value};\n" in ours


def test_first_line():
    text = liberty.write_library([LATCH, CELEMENT], "typ")
    assert text.splitlines()[0].startswith("/* generated by python -m kilt.liberty")
    assert "do not edit by hand" in text.splitlines()[0]
    assert text == liberty.write_library([CELEMENT, LATCH], "typ")


def test_slow_library():
    data = {**record(CELEMENT), "corner": SLOW}
    text = liberty.write_library([data], "slow")
    assert re.search(r"^library \((\w+)\) \{$", text, re.M)[1] == "kilt_slow_1p08V_125C"
    assert (attribute(text, "nom_voltage"), attribute(text, "nom_temperature")) == (1.08, 125)


@pytest.mark.parametrize("powers", [[912.5, 301.2, 288.4], [288.4, 301.2, 912.5]])
def test_leakage_mean(powers):
    data = record(CELEMENT)
    data["leakage"] = [{"when": when, "power": power} for when, power in zip(["!A&!B&!Y", "A&B&Y", "!A&B&Y"], powers)]
    assert attribute(liberty.write_library([data], "typ"), "cell_leakage_power") == pytest.approx(500.7, rel=1e-5)


def test_small_figures_are_kept(tmp_path):
    leakage = altered(tmp_path, CELEMENT, ("leakage", 2, "power"), 1e-3)
    assert "value : 0.001;" in liberty.write_library([leakage], "typ")
    hold = altered(tmp_path, LATCH, ("constraints", 1, "rise", 0, 0), 0)
    assert '"0, -0.0291, 0.0346"' in liberty.write_library([hold], "typ")


@pytest.mark.parametrize("case, path, value, message", [
    (CELEMENT, ("arcs", 0, "rise", "delay", 6), DELETE, r"arcs\[0\]\.rise\.delay has 6 rows, expected 7"),
    (CELEMENT, ("arcs", 1, "fall", "transition", 3, 6), DELETE, r"arcs\[1\]\.fall\.transition\[3\] has 6 values, expected 7"),
    (CELEMENT, ("leakage", 2, "power"), -0.001, r"leakage\[2\]\.power is -0\.001, not positive"),
    (CELEMENT, ("leakage", 2, "power"), 0, r"leakage\[2\]\.power is 0, not positive"),
    (CELEMENT, ("leakage",), [], "leakage has no entries"),
    (CELEMENT, ("arcs", 0, "rise", "delay", 0, 0), -0.001, "not positive"),
    (CELEMENT, ("arcs", 1, "fall", "energy"), [[0] * 7] * 7, r"arcs\[1\]\.fall\.energy holds only zeros"),
    (CELEMENT, ("arcs", 1, "rise", "energy", 0, 0), float("nan"), "not a finite number"),
    (CELEMENT, ("arcs", 0, "fall", "delay", 2, 2), "0.21", "not a number"),
    (CELEMENT, ("pins", "A", "rise_capacitance"), 0.0, r"pins\.A\.rise_capacitance is 0\.0, not positive"),
    (CELEMENT, ("delay_index", "load", 6), 0.18, "does not increase"),
    (CELEMENT, ("corner",), SLOW, "corner 'slow', not 'typ'"),
    (CELEMENT, ("corner", "vdd"), 1.08, r"corner\.vdd is 1\.08"),
    (CELEMENT, ("arcs", 0, "related"), "C", "not one of A, B"),
    (LATCH, ("constraints", 1, "fall", 2, 2), DELETE, r"constraints\[1\]\.fall\[2\] has 2 values, expected 3"),
    (LATCH, ("pulse_width", "high", 3), DELETE, r"pulse_width\.high has 3 values, expected 4"),
    (LATCH, ("latch", "enable"), "CLK", "not one of D, GATE"),
])
def test_limits(tmp_path, case, path, value, message):
    with pytest.raises(liberty.LibertyError, match=f"altered_{case.name}: .*{message}"):
        liberty.write_library([altered(tmp_path, case, path, value)], "typ")


def test_template_clash(tmp_path):
    latch = altered(tmp_path, LATCH, ("delay_index", "load", 6), 0.31)
    with pytest.raises(liberty.LibertyError, match="index of TIMING_DELAY_7x7 differs"):
        liberty.write_library([CELEMENT, latch], "typ")


def test_duplicate_cell():
    with pytest.raises(liberty.LibertyError, match="cell ki_cel2_1 is also in"):
        liberty.write_library([CELEMENT, CELEMENT], "typ")


def test_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="absent.json: cannot read"):
        liberty.write_library([tmp_path / "absent.json"], "typ")


def test_garbled_json(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CELEMENT.read_text()[:500])
    with pytest.raises(liberty.LibertyError, match="garbled.json: invalid JSON"):
        liberty.write_library([garbled], "typ")


def test_missing_key(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"altered_record_latch.json: record has no key 'pulse_width'"):
        liberty.write_library([altered(tmp_path, LATCH, ("pulse_width",))], "typ")


def test_unknown_corner():
    with pytest.raises(liberty.LibertyError, match="unknown corner 'nokit_corner'"):
        liberty.write_library([CELEMENT], "nokit_corner")


def test_main(tmp_path, capsys):
    output = tmp_path / "lib" / "kilt_typ_1p20V_25C.lib"
    assert liberty.main(["--corner", "typ", "--output", str(output), str(CELEMENT), str(LATCH)]) == 0
    assert output.read_text() == liberty.write_library([CELEMENT, LATCH], "typ")

    failed = tmp_path / "failed.lib"
    assert liberty.main(["--corner", "nokit_corner", "--output", str(failed), str(CELEMENT)]) == 1
    assert capsys.readouterr().err.startswith("kilt.liberty: ")
    assert not failed.exists()
