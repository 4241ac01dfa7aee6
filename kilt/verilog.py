"""Verilog models of KILT cells, the hand-written behaviour with a specify block from the typ Liberty."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParser, LibertyParserError
from liberty.types import EscapedString

PROG = "python3 -m kilt.verilog"
SLEW = 0.0966
LOAD = 0.0234
TOLERANCE = 1e-6

PATHS = {"combinational": None, "rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS = {"setup_rising", "setup_falling", "hold_rising", "hold_falling"}
EDGES = {"rising": "posedge", "falling": "negedge"}
TRANSITIONS = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
KEYWORDS = {"input", "output", "inout", "wire", "reg", "logic", "signed"}


class VerilogError(Exception):
    pass


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def read_behaviour(path, cell):
    """The behaviour split just before the cell module's endmodule, and the module's ports."""
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"no behaviour {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise VerilogError(f"{path} is not a text file") from None
    if "`timescale" in text:
        raise VerilogError(f"{path} sets its own timescale")

    module = re.search(rf"\bmodule\s+{re.escape(cell)}\b\s*(?:\((.*?)\))?\s*;", text, re.S)
    if not module:
        raise VerilogError(f"{path} has no module {cell}")
    end = re.compile(r"\bendmodule\b").search(text, module.end())
    if not end:
        raise VerilogError(f"{path}: module {cell} has no endmodule")
    ports = set(re.findall(r"[A-Za-z_]\w*", module[1] or "")) - KEYWORDS
    return text[:end.start()].rstrip(" \t"), text[end.start():], ports


def read_cells(path, cells):
    """The library group of a Liberty file and {name: cell group} of the cells named, skipping every
    other cell while parsing."""
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"no Liberty {path}")
    wanted = set(cells)
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name in wanted)
    try:
        library = parser.parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise VerilogError(f"{path} is not readable Liberty: {error}") from None
    if library.group_name != "library":
        raise VerilogError(f"{path} is not readable Liberty: top group is {library.group_name}")

    # the specify block is written in ns, so a library in any other unit is refused
    unit = _text(library.get("time_unit", "1ns"))
    if unit != "1ns":
        raise VerilogError(f"{path}: time_unit is {unit}, not 1ns")

    found = {}
    for cell in cells:
        groups = library.get_groups("cell", cell)
        if not groups:
            raise VerilogError(f"{path} has no cell {cell}")
        found[cell] = groups[0]
    return library, found


def read_cell(path, cell):
    """The library and cell groups of a Liberty file, skipping every other cell while parsing."""
    library, cells = read_cells(path, [cell])
    return library, cells[cell]


def table_template(library, table):
    """The lu_table_template that a table names, or None."""
    if not table.args:
        return None
    templates = library.get_groups("lu_table_template", _text(table.args[0]))
    return templates[0] if templates else None


def table_index(library, table, number, label):
    """index_NUMBER of a table, or of its template when the table has none; None when neither has it."""
    key = f"index_{number}"
    holder = table
    if key not in table:
        holder = table_template(library, table) or table
    if key not in holder:
        return None
    try:
        return holder.get_array(key).flatten()
    except (ValueError, TypeError, AttributeError):
        raise VerilogError(f"{label}: unreadable {key}") from None


def table_values(table, label):
    if "values" not in table:
        raise VerilogError(f"{label}: no values")
    try:
        return table.get_array("values")
    except (ValueError, TypeError, AttributeError):
        raise VerilogError(f"{label}: unreadable values") from None


def lookup(library, table, label):
    """The entry of a delay table at SLEW and LOAD."""
    indices, positions = [], []
    for number, target in ((1, SLEW), (2, LOAD)):
        index = table_index(library, table, number, label)
        if index is None:
            raise VerilogError(f"{label}: no index_{number}")
        hits = np.flatnonzero(np.abs(index - target) < TOLERANCE)
        if not len(hits):
            raise VerilogError(f"{label}: index_{number} has no entry {target}")
        indices.append(index)
        positions.append(hits[0])

    values = table_values(table, label)
    if values.shape != (len(indices[0]), len(indices[1])):
        raise VerilogError(f"{label}: values are {' by '.join(map(str, values.shape))}, "
                           f"the index {len(indices[0])} by {len(indices[1])}")
    return values[positions[0], positions[1]]


def first(library, group, name, label):
    """The first entry of a group's constraint table NAME and the slews it stands for."""
    tables = group.get_groups(name)
    if not tables:
        raise VerilogError(f"{label}: no {name} table")
    indices = [table_index(library, tables[0], number, label) for number in (1, 2)]
    if indices[0] is None:
        raise VerilogError(f"{label}: no index_1")
    values = table_values(tables[0], label)
    if not values.size:
        raise VerilogError(f"{label}: no values")
    slews = " and ".join(f"{index[0]:g}" for index in indices if index is not None)
    return values.flat[0], slews


def _data_input(cell, name):
    for kind, key in (("latch", "data_in"), ("ff", "next_state")):
        for storage in cell.get_groups(kind):
            if key in storage:
                return _text(storage[key])
    raise VerilogError(f"{name}: an edge arc needs the data_in of a latch group or the next_state of an ff group")


def specify(library, cell, name, ports):
    """The lines of the specify block, without indentation."""

    def port(pin):
        if pin not in ports:
            raise VerilogError(f"{name}: Liberty pin {pin} is not a port of module {name}")
        return pin

    # gather arcs
    paths, checks, widths = {}, {}, []
    for pin_group in cell.get_groups("pin"):
        for timing in pin_group.get_groups("timing"):
            kind = _text(timing.get("timing_type", "combinational"))
            related = _text(timing.get("related_pin", "")).split()
            for pin in map(_text, pin_group.args):
                if kind == "min_pulse_width":
                    widths.append((pin, timing))
                    continue
                if not related:
                    raise VerilogError(f"{name}: a {kind} arc of pin {pin} has no related_pin")
                for source in related:
                    if kind in PATHS:
                        arc = paths.setdefault((pin, source, kind), {})
                        for table in ("cell_rise", "cell_fall"):
                            for found in timing.get_groups(table):
                                if table in arc:
                                    raise VerilogError(f"{name}: more than one {table} table from {source} to {pin}")
                                arc[table] = found
                    elif kind in CHECKS:
                        check, _, edge = kind.partition("_")
                        checks.setdefault((pin, source, edge), {})[check] = timing
                    else:
                        raise VerilogError(f"{name}: timing_type {kind} on pin {pin} is not supported")

    if not paths:
        raise VerilogError(f"{name} has no delay arcs")
    if cell.get_groups("latch"):
        if not checks:
            raise VerilogError(f"{name} is a latch with no setup and hold constraints")
        if not widths:
            raise VerilogError(f"{name} is a latch with no min_pulse_width")
    where = f"slew {SLEW} ns, load {LOAD} pF"
    lines = []

    # delay paths
    for (pin, source, kind), arc in paths.items():
        label = f"{name} {kind} arc from {source} to {pin}"
        for table in ("cell_rise", "cell_fall"):
            if table not in arc:
                raise VerilogError(f"{label}: no {table} table")
        rise = lookup(library, arc["cell_rise"], f"{label}, cell_rise")
        fall = lookup(library, arc["cell_fall"], f"{label}, cell_fall")
        if PATHS[kind]:
            head = f"({PATHS[kind]} {port(source)} => ({port(pin)} +: {port(_data_input(cell, name))}))"
            note = f"cell_rise and cell_fall of {source} {kind}, {where}"
        else:
            head = f"({port(source)} => {port(pin)})"
            note = f"cell_rise and cell_fall of {source}, {where}"
        lines.append(f"{head} = ({rise:.3f}, {fall:.3f});  // {note}")

    # setup and hold
    for (pin, reference, edge), pair in checks.items():
        for check in ("setup", "hold"):
            if check not in pair:
                raise VerilogError(f"{name}: {pin} has no {check}_{edge} constraint to {reference}")
        label = f"{name} {pin} to {reference}"
        for table, data_edge in TRANSITIONS.items():
            setup, slews = first(library, pair["setup"], table, f"{label} setup_{edge}")
            hold, _ = first(library, pair["hold"], table, f"{label} hold_{edge}")
            lines.append(f"$setuphold({EDGES[edge]} {port(reference)}, {data_edge} {port(pin)}, {setup:.3f}, {hold:.3f});"
                         f"  // {table} of setup_{edge} and hold_{edge} on {pin}, first entry, slews {slews} ns")

    # pulse width
    for pin, timing in widths:
        tables = [table for table in TRANSITIONS if timing.get_groups(table)]
        if not tables:
            raise VerilogError(f"{name}: min_pulse_width on {pin} has no constraint table")
        for table in tables:
            width, slews = first(library, timing, table, f"{name} {pin} min_pulse_width")
            lines.append(f"$width({TRANSITIONS[table]} {port(pin)}, {width:.3f});"
                         f"  // {table} of min_pulse_width on {pin}, first entry, slew {slews} ns")
    return lines


def generate(cell, behaviour_path, liberty_path):
    """The Verilog model of one cell."""
    head, tail, ports = read_behaviour(behaviour_path, cell)
    library, group = read_cell(liberty_path, cell)
    lines = specify(library, group, cell, ports)

    header = [f"// generated by {PROG} {cell} --behaviour {behaviour_path} --liberty {liberty_path}",
              f"// behaviour from {behaviour_path}, delays from {liberty_path}, do not edit by hand",
              "`timescale 1ns/1ps", "", ""]
    block = ["", "  specify", *(f"    {line}" for line in lines), "  endspecify", ""]
    return "\n".join(header) + head + "\n".join(block) + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description="Write a cell's Verilog model with delays from the typ Liberty.")
    parser.add_argument("cell")
    parser.add_argument("--behaviour", help="default cells/CELL/CELL.v")
    parser.add_argument("--liberty", default="build/lib/kilt_typ_1p20V_25C.lib")
    parser.add_argument("--output", help="default build/verilog/CELL.v")
    args = parser.parse_args(argv)
    behaviour = args.behaviour or f"cells/{args.cell}/{args.cell}.v"
    output = Path(args.output or f"build/verilog/{args.cell}.v")
    try:
        text = generate(args.cell, behaviour, args.liberty)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except (VerilogError, OSError) as error:
        print(f"kilt.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
