"""Figures of a triplicated bit from a Liberty file: three copies of a latch and a voter of logic cells.

The bit is the one that block/kilt_block.v writes for each bank bit, as the flow's synthesis
maps it: three sg13g2_dlhq_1 on the same D and GATE, and a majority voter of two sg13g2_nor2_1
and one sg13g2_a21oi_1. Delays are taken as a static timing tool takes them: each arc's table is
interpolated (bilinearly, and extrapolated past its last entries) at the slew that reaches the
arc's input and the load on its output, a net's load is the sum of the capacitance of the pins
it drives (no wire), an output edge arrives with the latest of the arcs that cause it, and its
slew is the largest of theirs. Leakage is summed over the five cells in each stored state of the
latch, with the voter inputs at the stored value.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kilt import verilog

LATCH = "sg13g2_dlhq_1"
COPIES = ("first", "second", "third")
# (instance, cell, {input pin: net}, output pin, output net), in the order they settle
VOTER = (
    ("pair_nor", "sg13g2_nor2_1", {"A": "third", "B": "second"}, "Y", "no_pair"),
    ("pair_or_first", "sg13g2_a21oi_1", {"A1": "third", "A2": "second", "B1": "first"}, "Y", "no_majority"),
    ("vote", "sg13g2_nor2_1", {"A": "no_pair", "B": "no_majority"}, "Y", "q"),
)
SLEW = 0.0966
LOAD = 0.0234


class TriplicatedError(Exception):
    pass


def _text(value):
    return str(value).strip().strip('"').strip()


# Liberty boolean expressions: ! and ' complement, & * and space are AND, | + are OR, ^ is XOR

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!'&*|+^()])|(\S))")


def evaluate(expression, values):
    """The value of a Liberty function or when string at the pin values given."""
    tokens = []
    for name, operator, other in _TOKEN.findall(expression):
        if other:
            raise TriplicatedError(f"unreadable expression {expression!r}")
        tokens.append(name or operator)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def atom():
        token = peek()
        if token is None:
            raise TriplicatedError(f"expression {expression!r} ends early")
        take()
        if token == "!":
            value = not atom()
        elif token == "(":
            value = either()
            if take_if(")") is None:
                raise TriplicatedError(f"expression {expression!r} has an unclosed bracket")
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            if token not in values:
                raise TriplicatedError(f"expression {expression!r} names {token}, which has no value")
            value = bool(values[token])
        else:
            raise TriplicatedError(f"expression {expression!r} has {token!r} out of place")
        while peek() == "'":
            take()
            value = not value
        return value

    def take_if(token):
        return take() if peek() == token else None

    def both():
        value = atom()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            take_if("&") or take_if("*")
            value = atom() and value
        return value

    def either():
        value = both()
        while peek() in ("|", "+", "^"):
            operator = take()
            other = both()
            value = (value != other) if operator == "^" else (value or other)
        return value

    if not tokens:
        raise TriplicatedError("empty expression")
    result = either()
    if position != len(tokens):
        raise TriplicatedError(f"expression {expression!r} has {tokens[position]!r} left over")
    return result


@dataclass
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def at(self, slew, load):
        """Bilinear interpolation, extrapolated from the last two entries past either end."""
        def weights(index, target):
            if len(index) == 1:
                return 0, 0, 0.0
            upper = int(np.clip(np.searchsorted(index, target), 1, len(index) - 1))
            lower = upper - 1
            return lower, upper, (target - index[lower]) / (index[upper] - index[lower])

        i0, i1, u = weights(self.slews, slew)
        j0, j1, v = weights(self.loads, load)
        grid = self.values
        return float((1 - u) * (1 - v) * grid[i0, j0] + u * (1 - v) * grid[i1, j0]
                     + (1 - u) * v * grid[i0, j1] + u * v * grid[i1, j1])


class Library:
    """The cells of one Liberty file that the triplicated bit uses."""

    def __init__(self, path, cells):
        try:
            self.library, self.cells = verilog.read_cells(path, cells)
        except verilog.VerilogError as error:
            raise TriplicatedError(str(error)) from None
        load_unit = self.library.get("capacitive_load_unit")
        if load_unit is None or [_text(part) for part in load_unit] != ["1", "pf"]:
            raise TriplicatedError(f"{path}: capacitive_load_unit is not 1 pf")
        self.path = Path(path)

    def _number(self, group, key, label):
        if key not in group:
            raise TriplicatedError(f"{label}: no {key}")
        try:
            return float(_text(group[key]))
        except ValueError:
            raise TriplicatedError(f"{label}: unreadable {key}") from None

    def area(self, cell):
        return self._number(self.cells[cell], "area", cell)

    def pin(self, cell, name):
        found = self.cells[cell].get_groups("pin", name)
        if not found:
            raise TriplicatedError(f"{cell} has no pin {name}")
        return found[0]

    def capacitance(self, cell, name):
        return self._number(self.pin(cell, name), "capacitance", f"{cell} pin {name}")

    def function(self, cell, name):
        pin = self.pin(cell, name)
        if "function" not in pin:
            raise TriplicatedError(f"{cell} pin {name} has no function")
        return _text(pin["function"])

    def arc(self, cell, output, related, timing_type):
        """The timing group of an output from one related pin."""
        for group in self.pin(cell, output).get_groups("timing"):
            if _text(group["related_pin"]) == related and _text(group.get("timing_type", "combinational")) == timing_type:
                return group
        raise TriplicatedError(f"{cell} has no {timing_type} arc from {related} to {output}")

    def table(self, group, name, label):
        tables = group.get_groups(name)
        if not tables:
            raise TriplicatedError(f"{label}: no {name}")
        table = tables[0]
        template = verilog.table_template(self.library, table)
        axes = {}
        try:
            for number in (1, 2):
                variable = _text(template[f"variable_{number}"]) if template and f"variable_{number}" in template else None
                index = verilog.table_index(self.library, table, number, f"{label}: {name}")
                if index is None:
                    raise TriplicatedError(f"{label}: {name} has no index_{number}")
                axes[variable] = index
            values = np.asarray(verilog.table_values(table, f"{label}: {name}"), dtype=float)
        except verilog.VerilogError as error:
            raise TriplicatedError(str(error)) from None
        if set(axes) != {"input_net_transition", "total_output_net_capacitance"}:
            raise TriplicatedError(f"{label}: {name} is indexed by {', '.join(map(str, axes))}")
        slews, loads = axes["input_net_transition"], axes["total_output_net_capacitance"]
        order = list(axes)
        if order[0] != "input_net_transition":
            values = values.T
        if values.shape != (len(slews), len(loads)):
            raise TriplicatedError(f"{label}: {name} values do not match its index")
        return Table(slews, loads, values)

    def leakage(self, cell):
        """[(when, power)] of a cell, each state's own entry."""
        found = []
        for group in self.cells[cell].get_groups("leakage_power"):
            if "when" not in group:
                continue
            found.append((_text(group["when"]), self._number(group, "value", f"{cell} leakage")))
        if not found:
            raise TriplicatedError(f"{cell} has no leakage states")
        return found


def edge_delay(library, cell, output, related, timing_type, rising_out, slew, load):
    """(delay, output slew) of one arc edge."""
    group = library.arc(cell, output, related, timing_type)
    label = f"{cell} {related} to {output}"
    delay = library.table(group, "cell_rise" if rising_out else "cell_fall", label).at(slew, load)
    transition = library.table(group, "rise_transition" if rising_out else "fall_transition", label).at(slew, load)
    return delay, transition


def loads(library, final_load):
    """{net: capacitance} of the bit's nets, with final_load on q."""
    found = {net: 0.0 for net in COPIES}
    for _, cell, inputs, _, output in VOTER:
        found.setdefault(output, 0.0)
        for pin, net in inputs.items():
            found[net] = found.get(net, 0.0) + library.capacitance(cell, pin)
    found["q"] += final_load
    return found


def voter_values(library, stored):
    """{net: level} of the bit with every copy holding `stored`."""
    values = {net: stored for net in COPIES}
    for _, cell, inputs, output_pin, output in VOTER:
        values[output] = evaluate(library.function(cell, output_pin), {pin: values[net] for pin, net in inputs.items()})
    return values


def through_voter(library, arrivals, final_load):
    """{rising q: (arrival, slew)} from the copies' Q edges {net: {rising: (arrival, slew)}}."""
    net_loads = loads(library, final_load)
    events = dict(arrivals)
    for _, cell, inputs, output_pin, output in VOTER:
        found = {}
        for pin, net in inputs.items():
            for rising_in, (arrival, slew) in events.get(net, {}).items():
                # every voter cell inverts
                rising_out = not rising_in
                delay, transition = edge_delay(library, cell, output_pin, pin, "combinational", rising_out, slew, net_loads[output])
                late, worst = found.get(rising_out, (None, 0.0))
                found[rising_out] = (arrival + delay if late is None else max(late, arrival + delay), max(worst, transition))
        events[output] = found
    return events["q"]


def delays(library, slew=SLEW, load=LOAD):
    """{(input, rising q): delay} of the bit, from D and from the rising GATE edge."""
    net_loads = loads(library, load)
    found = {}
    for related, timing_type in (("D", "combinational"), ("GATE", "rising_edge")):
        for rising in (True, False):
            copies = {net: {rising: edge_delay(library, LATCH, "Q", related, timing_type, rising, slew, net_loads[net])}
                      for net in COPIES}
            out = through_voter(library, copies, load)
            if set(out) != {rising}:
                raise TriplicatedError(f"the voter turned a {'rising' if rising else 'falling'} Q into {sorted(out)}")
            found[(related, rising)] = out[rising][0]
    return found


def leakage(library):
    """(mean, worst state, [(latch state, power)]) of the bit: three latches and the voter at the stored value."""
    states = []
    for when, power in library.leakage(LATCH):
        pins = _when_levels(when)
        if "Q" not in pins:
            raise TriplicatedError(f"{LATCH} leakage state {when!r} does not give Q")
        values = voter_values(library, pins["Q"])
        total = 3 * power
        for _, cell, inputs, output_pin, output in VOTER:
            levels = {pin: values[net] for pin, net in inputs.items()}
            levels[output_pin] = values[output]
            matches = [value for condition, value in library.leakage(cell) if evaluate(condition, levels)]
            if len(matches) != 1:
                raise TriplicatedError(f"{cell} has {len(matches)} leakage states at {levels}")
            total += matches[0]
        states.append((when, total))
    powers = [power for _, power in states]
    return sum(powers) / len(powers), max(powers), states


def _when_levels(when):
    """{pin: level} of a when string that is a plain AND of pins and complements."""
    found = {}
    for part in re.split(r"[&*]", when.replace("(", "").replace(")", "")):
        part = part.strip()
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", part)
        if not match:
            raise TriplicatedError(f"leakage state {when!r} is not a plain AND of pins")
        found[match.group(2)] = not match.group(1)
    return found


def figures(path):
    library = Library(path, [LATCH] + sorted({cell for _, cell, _, _, _ in VOTER}))
    area = 3 * library.area(LATCH) + sum(library.area(cell) for _, cell, _, _, _ in VOTER)
    mean, worst, states = leakage(library)
    return {"area": area, "delays": delays(library), "leakage": (mean, worst), "states": states}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.triplicated")
    parser.add_argument("liberty", help="a Liberty file that holds sg13g2_dlhq_1, sg13g2_nor2_1 and sg13g2_a21oi_1")
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.liberty)
    except TriplicatedError as error:
        print(f"triplicated: {error}", file=sys.stderr)
        return 1
    print(f"triplicated bit from {arguments.liberty}: three {LATCH} and the voter "
          + ", ".join(f"{name} {cell}" for name, cell, _, _, _ in VOTER))
    print(f"area {found['area']:.2f} um2")
    for (related, rising), value in sorted(found["delays"].items(), key=lambda item: (item[0][0], not item[0][1])):
        print(f"{related} to q {'rise' if rising else 'fall'} {value:.3f} ns at {SLEW} ns and {LOAD} pF")
    mean, worst = found["leakage"]
    print(f"leakage mean {mean:.1f} pW, worst state {worst:.1f} pW")
    for when, power in found["states"]:
        print(f"  {when}: {power:.1f} pW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
