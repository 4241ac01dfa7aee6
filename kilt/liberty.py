"""Liberty libraries of KILT cells, written from characterisation records."""

import argparse
import itertools
import json
import math
import re
import sys
from pathlib import Path

from kilt import spice
from kilt.spice import SpiceError

COMMAND = "python -m kilt.liberty"
NAME = re.compile(r"[A-Za-z_]\w*")

HEADER = """\
library ({library}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {temperature};
  nom_voltage : {voltage};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({library}) {{
    process : 1;
    temperature : {temperature};
    voltage : {voltage};
  }}
  default_operating_conditions : {library};"""

KINDS = ("celement", "latch")
ARC_TYPES = ("combinational", "rising_edge", "falling_edge")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


def find_corner(name, limits=spice.LIMITS):
    """The corner of the sign-off limits named name, with its library name."""
    try:
        where = spice.corner(name, limits)
    except SpiceError as error:
        raise LibertyError(str(error)) from None
    return {"name": where.name, "vdd": where.vdd, "temp": where.temp, "library": Path(where.lib).stem}


class Reader:
    """Checked access to one record, so that every error names its source and place."""

    def __init__(self, source):
        self.source = source

    def fail(self, message):
        raise LibertyError(f"{self.source}: {message}")

    def field(self, mapping, key, place, kind=None):
        if not isinstance(mapping, dict):
            self.fail(f"{place} is not an object")
        if key not in mapping:
            self.fail(f"{place} has no key {key!r}")
        value = mapping[key]
        if kind is not None and not isinstance(value, kind):
            self.fail(f"{place}.{key} is {type(value).__name__} {value!r}, not {kind.__name__}")
        return value

    def text(self, mapping, key, place, choices=None, optional=False):
        value = self.field(mapping, key, place)
        if value is None and optional:
            return None
        if not isinstance(value, str) or not value or any(mark in value for mark in '"\\\n'):
            self.fail(f"{place}.{key} is {value!r}, not a plain non-empty string")
        if choices and value not in choices:
            self.fail(f"{place}.{key} is {value!r}, not one of {', '.join(choices)}")
        return value

    def figure(self, value, place, signed=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{place} is {value!r}, not a number")
        if not math.isfinite(value):
            self.fail(f"{place} is {value}, not a finite number")
        if value <= 0 and not signed:
            self.fail(f"{place} is {value}, not positive")
        return float(value)

    def row(self, value, place, length, signed=False):
        if not isinstance(value, list):
            self.fail(f"{place} is not a list")
        if len(value) != length:
            self.fail(f"{place} has {len(value)} values, expected {length}")
        return [self.figure(item, f"{place}[{k}]", signed) for k, item in enumerate(value)]

    def table(self, value, place, rows, columns, signed=False):
        if not isinstance(value, list):
            self.fail(f"{place} is not a list of rows")
        if len(value) != rows:
            self.fail(f"{place} has {len(value)} rows, expected {rows}")
        rows = [self.row(line, f"{place}[{k}]", columns, signed) for k, line in enumerate(value)]
        if not any(any(row) for row in rows):
            self.fail(f"{place} holds only zeros")
        return rows

    def index(self, value, place):
        if not isinstance(value, list) or len(value) < 2:
            self.fail(f"{place} is not a list of at least two values")
        values = self.row(value, place, len(value))
        if any(later <= earlier for earlier, later in itertools.pairwise(values)):
            self.fail(f"{place} does not increase")
        return values


def load_record(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read record ({error.strerror or error})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: invalid JSON ({error})") from None


def read_record(data, source, corner):
    """The checked contents of one record, in the shape the writer needs."""
    record = Reader(source)
    if not isinstance(data, dict):
        record.fail("record is not a JSON object")

    name = record.text(data, "cell", "record")
    if not NAME.fullmatch(name):
        record.fail(f"cell name {name!r} is not an identifier")

    # corner
    given = record.field(data, "corner", "record", dict)
    if record.text(given, "name", "corner") != corner["name"]:
        record.fail(f"record is for corner {given['name']!r}, not {corner['name']!r}")
    for key in ("vdd", "temp"):
        value = record.figure(record.field(given, key, "corner"), f"corner.{key}", signed=True)
        if not math.isclose(value, corner[key], rel_tol=1e-9, abs_tol=1e-12):
            record.fail(f"corner.{key} is {number(value)}, the {corner['name']} corner has {number(corner[key])}")

    kind = record.text(data, "kind", "record", KINDS)
    inputs = record.field(data, "inputs", "record", list)
    output = record.text(data, "output", "record")
    if not all(isinstance(pin, str) and NAME.fullmatch(pin) for pin in [*inputs, output]) or len(set(inputs)) != len(inputs):
        record.fail(f"inputs {inputs!r} and output {output!r} are not distinct pin names")
    if not inputs:
        record.fail("inputs is empty")
    if output in inputs:
        record.fail(f"output {output} is also an input")

    # pins
    pins = record.field(data, "pins", "record", dict)
    capacitance = {}
    for pin in inputs:
        entry = record.field(pins, pin, "pins", dict)
        capacitance[pin] = [record.figure(record.field(entry, key, f"pins.{pin}"), f"pins.{pin}.{key}")
                            for key in ("rise_capacitance", "fall_capacitance")]
    extra = sorted(set(pins) - set(inputs))
    if extra:
        record.fail(f"pins names {', '.join(extra)}, which are not inputs")

    delay_index = record.field(data, "delay_index", "record", dict)
    slew = record.index(record.field(delay_index, "slew", "delay_index"), "delay_index.slew")
    load_index = record.index(record.field(delay_index, "load", "delay_index"), "delay_index.load")
    shape = (len(slew), len(load_index))

    # arcs
    arcs = []
    for k, arc in enumerate(record.field(data, "arcs", "record", list)):
        place = f"arcs[{k}]"
        entry = {
            "related": record.text(arc, "related", place, inputs),
            "timing_type": record.text(arc, "timing_type", place, ARC_TYPES),
            "timing_sense": record.text(arc, "timing_sense", place, SENSES),
        }
        # internal energies and hold times can be negative, as in the kit's own latches, so those tables are signed
        for edge in ("rise", "fall"):
            half = record.field(arc, edge, place, dict)
            where = f"{place}.{edge}"
            entry[edge] = {
                "when": record.text(half, "when", where, optional=True),
                "delay": record.table(record.field(half, "delay", where), f"{where}.delay", *shape),
                "transition": record.table(record.field(half, "transition", where), f"{where}.transition", *shape),
                "energy": record.table(record.field(half, "energy", where), f"{where}.energy", *shape, signed=True),
            }
        arcs.append(entry)
    if not arcs:
        record.fail("arcs is empty")

    # leakage
    leakage = []
    for k, entry in enumerate(record.field(data, "leakage", "record", list)):
        place = f"leakage[{k}]"
        leakage.append((record.figure(record.field(entry, "power", place), f"{place}.power"),
                        record.text(entry, "when", place)))
    if not leakage:
        record.fail("leakage has no entries")
    whens = [when for _, when in leakage]
    if len(set(whens)) != len(whens):
        record.fail("leakage repeats a when")

    result = {
        "name": name,
        "source": source,
        "kind": kind,
        "area": record.figure(record.field(data, "area_um2", "record"), "area_um2"),
        "inputs": inputs,
        "output": output,
        "capacitance": capacitance,
        "slew": slew,
        "load": load_index,
        "arcs": arcs,
        "leakage": leakage,
        "constraints": [],
        "pulse_width": None,
    }

    if kind == "celement":
        if data.get("constraints") or data.get("pulse_width") or data.get("latch"):
            record.fail("a celement record carries latch, constraints or pulse_width")
        return result

    latch = record.field(data, "latch", "record", dict)
    result["data"] = record.text(latch, "data", "latch", inputs)
    result["enable"] = record.text(latch, "enable", "latch", inputs)
    if result["data"] == result["enable"]:
        record.fail(f"latch data and enable are both {result['data']}")

    # latch timing
    constraint_index = record.index(record.field(data, "constraint_index", "record"), "constraint_index")
    result["constraint_index"] = constraint_index
    for k, entry in enumerate(record.field(data, "constraints", "record", list)):
        place = f"constraints[{k}]"
        size = len(constraint_index)
        result["constraints"].append({
            "pin": record.text(entry, "pin", place, inputs),
            "related": record.text(entry, "related", place, inputs),
            "timing_type": record.text(entry, "timing_type", place, CONSTRAINT_TYPES),
            "rise": record.table(record.field(entry, "rise", place), f"{place}.rise", size, size, signed=True),
            "fall": record.table(record.field(entry, "fall", place), f"{place}.fall", size, size, signed=True),
        })
    if not result["constraints"]:
        record.fail("constraints is empty")

    pulse = record.field(data, "pulse_width", "record", dict)
    pin = record.text(pulse, "pin", "pulse_width", [result["enable"]])
    pulse_index = record.index(record.field(pulse, "index", "pulse_width"), "pulse_width.index")
    high = record.row(record.field(pulse, "high", "pulse_width"), "pulse_width.high", len(pulse_index))
    result["pulse_width"] = {"pin": pin, "index": pulse_index, "high": high}
    return result


class Writer:
    def __init__(self, depth=0):
        self.lines = []
        self.depth = depth
        self.templates = {}

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def quoted(self, name, value):
        self.line(f'{name} : "{value}";')

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def template(self, name, kind, variables, indices, source):
        known = self.templates.setdefault(name, (kind, variables, indices, source))
        if known[2] != indices:
            raise LibertyError(f"{source}: the index of {name} differs from the one in {known[3]}")
        return name

    def table(self, group, template, indices, values):
        self.open(f"{group} ({template})")
        for k, index in enumerate(indices, 1):
            self.line(f'index_{k} ("{numbers(index)}");')
        self.line("values ( \\")
        rows = values if isinstance(values[0], list) else [values]
        for k, row in enumerate(rows):
            self.line(f'  "{numbers(row)}"' + (", \\" if k < len(rows) - 1 else " \\"))
        self.line(");")
        self.close()


def write_cell(out, entry):
    source = entry["source"]
    delay_shape = f"{len(entry['slew'])}x{len(entry['load'])}"
    indices = (entry["slew"], entry["load"])
    delay = out.template(f"TIMING_DELAY_{delay_shape}", "lu_table_template", DELAY_VARIABLES, indices, source)
    power = out.template(f"POWER_{delay_shape}", "power_lut_template", POWER_VARIABLES, indices, source)

    out.open(f"cell ({entry['name']})")
    out.attribute("area", number(entry["area"]))

    # leakage
    values = [value for value, _ in entry["leakage"]]
    out.attribute("cell_leakage_power", number(math.fsum(values) / len(values)))
    for value, when in entry["leakage"]:
        out.open("leakage_power ()")
        out.attribute("value", number(value))
        out.quoted("when", when)
        out.close()

    # output and its arcs
    out.open(f"pin ({entry['output']})")
    out.quoted("direction", "output")
    if entry["kind"] == "latch":
        out.quoted("function", "IQ")
    else:
        out.quoted("state_function", "IQ")
        out.quoted("internal_node", "IQ")
    out.attribute("min_capacitance", number(entry["load"][0]))
    out.attribute("max_capacitance", number(entry["load"][-1]))

    for arc in entry["arcs"]:
        rise, fall = arc["rise"], arc["fall"]
        if rise["when"] == fall["when"]:
            halves = [(rise["when"], ("rise", "fall"))]
        else:
            halves = [(rise["when"], ("rise",)), (fall["when"], ("fall",))]
        for when, edges in halves:
            out.open("timing ()")
            out.quoted("related_pin", arc["related"])
            if when is not None:
                out.quoted("sdf_cond", when)
            if arc["timing_type"] != "combinational":
                out.attribute("sdf_edges", "start_edge")
            out.attribute("timing_sense", arc["timing_sense"])
            out.attribute("timing_type", arc["timing_type"])
            if when is not None:
                out.quoted("when", when)
            for edge in edges:
                out.table(f"cell_{edge}", delay, indices, arc[edge]["delay"])
                out.table(f"{edge}_transition", delay, indices, arc[edge]["transition"])
            out.close()
        for when, edges in halves:
            out.open("internal_power ()")
            out.quoted("related_pin", arc["related"])
            if when is not None:
                out.quoted("when", when)
            for edge in edges:
                out.table(f"{edge}_power", power, indices, arc[edge]["energy"])
            out.close()
    out.close()

    # inputs and their constraints
    for pin in entry["inputs"]:
        rise, fall = entry["capacitance"][pin]
        out.open(f"pin ({pin})")
        if pin == entry.get("enable"):
            out.attribute("clock", "true")
        out.quoted("direction", "input")
        out.attribute("max_transition", number(entry["slew"][-1]))
        out.attribute("capacitance", number((rise + fall) / 2))
        out.attribute("rise_capacitance", number(rise))
        out.attribute("fall_capacitance", number(fall))

        for constraint in entry["constraints"]:
            if constraint["pin"] != pin:
                continue
            size = len(entry["constraint_index"])
            square = (entry["constraint_index"], entry["constraint_index"])
            name = out.template(f"CONSTRAINT_{size}x{size}", "lu_table_template", CONSTRAINT_VARIABLES, square, source)
            out.open("timing ()")
            out.quoted("related_pin", constraint["related"])
            out.attribute("sdf_edges", "both_edges")
            out.attribute("timing_type", constraint["timing_type"])
            out.table("rise_constraint", name, square, constraint["rise"])
            out.table("fall_constraint", name, square, constraint["fall"])
            out.close()

        pulse = entry["pulse_width"]
        if pulse and pulse["pin"] == pin:
            size = len(pulse["index"])
            name = out.template(f"mpw_CONSTRAINT_{size}x{size}", "lu_table_template", CONSTRAINT_VARIABLES[:1], (pulse["index"],), source)
            out.open("timing ()")
            out.quoted("related_pin", pin)
            out.attribute("timing_type", "min_pulse_width")
            out.table("rise_constraint", name, (pulse["index"],), pulse["high"])
            out.close()
        out.close()

    # state
    if entry["kind"] == "latch":
        out.open('latch ("IQ", "IQN")')
        out.quoted("data_in", entry["data"])
        out.quoted("enable", entry["enable"])
        out.close()
    else:
        out.open(f'statetable ("{" ".join(entry["inputs"])}", "IQ")')
        rows = []
        for levels in itertools.product("LH", repeat=len(entry["inputs"])):
            next_state = levels[0] if len(set(levels)) == 1 else "N"
            rows.append(f"{' '.join(levels)} : - : {next_state}")
        for k, row in enumerate(rows):
            lead = 'table : "' if k == 0 else " " * 9
            tail = '";' if k == len(rows) - 1 else ", \\"
            out.line(lead + row + tail)
        out.close()
    out.close()


def write_library(records, corner_name, limits=spice.LIMITS):
    """The Liberty text of one corner. A record is a path to its JSON file or the parsed object itself."""
    corner = find_corner(corner_name, limits)
    cells = {}
    for record in records:
        if isinstance(record, dict):
            entry = read_record(record, f"record {record.get('cell', '?')}", corner)
        else:
            entry = read_record(load_record(record), str(record), corner)
        if entry["name"] in cells:
            raise LibertyError(f"{entry['source']}: cell {entry['name']} is also in {cells[entry['name']]['source']}")
        cells[entry["name"]] = entry
    if not cells:
        raise LibertyError("no records given")

    body = Writer(depth=1)
    for name in sorted(cells):
        write_cell(body, cells[name])

    templates = Writer(depth=1)
    for name in sorted(body.templates):
        kind, variables, indices, _ = body.templates[name]
        templates.open(f"{kind} ({name})")
        for k, variable in enumerate(variables, 1):
            templates.attribute(f"variable_{k}", variable)
        for k, index in enumerate(indices, 1):
            templates.line(f'index_{k} ("{numbers(index)}");')
        templates.close()

    title = f"/* generated by {COMMAND} --corner {corner_name} from characterisation records; do not edit by hand */"
    header = HEADER.format(library=corner["library"], temperature=number(corner["temp"]), voltage=number(corner["vdd"]))
    return "\n".join([title, header, *templates.lines, *body.lines, "}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write one corner's Liberty library from characterisation records.")
    parser.add_argument("records", nargs="+", metavar="RECORD.json")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--output", help="default build/lib/LIBRARY.lib")
    args = parser.parse_args(argv)
    try:
        text = write_library(args.records, args.corner)
        output = Path(args.output or f"build/lib/{find_corner(args.corner)['library']}.lib")
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except (LibertyError, OSError) as error:
        print(f"kilt.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
