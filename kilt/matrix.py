"""Wiring search for the 4x4 matrix of ki_mtxlat_1, and the matrix block of its schematic."""

import argparse
import itertools
import random
import sys
from pathlib import Path

import numpy

from kilt import switchlevel

COLUMNS = "bcde"
ROWS = 4
ISST = ("b", 3)
BEGIN = "* matrix wiring begins"
END = "* matrix wiring ends"
COMMAND = "python -m kilt.matrix --seed {seed} --limit {limit} --write {path}"


class MatrixError(Exception):
    pass


def node(column, row):
    return f"{column}{row + 1}"


def previous(column):
    return "a" if column == "b" else COLUMNS[COLUMNS.index(column) - 1]


def merged(name):
    """The node of the merged model: a last-column output and the first-column node it feeds are one."""
    return "a" + name[1] if name[0] == "e" else name


def inputs(wiring):
    """{device output: (first input, second input)} in the merged model."""
    found = {}
    for column in COLUMNS:
        for row, pair in enumerate(wiring[column]):
            found[merged(node(column, row))] = tuple(merged(node(previous(column), index)) for index in pair)
    return found


def recovers(feeds, upset):
    """Errors spread through every device whose inputs are both wrong, then drain where both are right."""
    wrong = set(upset)
    grown = True
    while grown:
        grown = False
        for output, (first, second) in feeds.items():
            if output not in wrong and first in wrong and second in wrong:
                wrong.add(output)
                grown = True
    shrunk = True
    while shrunk:
        shrunk = False
        for output in sorted(wrong):
            first, second = feeds[output]
            if first not in wrong and second not in wrong:
                wrong.discard(output)
                shrunk = True
    return not wrong


def failures(feeds, size=3):
    """Sets of up to `size` merged nodes whose upset does not recover."""
    nodes = sorted(feeds)
    return [nets for count in range(1, size + 1) for nets in itertools.combinations(nodes, count) if not recovers(feeds, nets)]


def isst_reaches_last_column(wiring):
    cone = {node(*ISST)}
    for column in COLUMNS[1:]:
        for row, pair in enumerate(wiring[column]):
            if any(node(previous(column), index) in cone for index in pair):
                cone.add(node(column, row))
    return all(node("e", row) in cone for row in range(ROWS))


def well_formed(wiring):
    for column in COLUMNS:
        pairs = wiring[column]
        if len(pairs) != ROWS or any(len(set(pair)) != 2 for pair in pairs):
            return False
        counts = [sum(index in pair for pair in pairs) for index in range(ROWS)]
        if counts != [2] * ROWS:
            return False
    return True


def meets_constraints(wiring):
    """Every constraint of the plan: well formed, the ISST reaching every last-column device, and
    every single, double and triple upset recovered in the C-element model."""
    return well_formed(wiring) and isst_reaches_last_column(wiring) and not failures(inputs(wiring))


def draw(generator):
    wiring = {}
    for column in COLUMNS:
        while True:
            first = list(range(ROWS))
            second = list(range(ROWS))
            generator.shuffle(first)
            generator.shuffle(second)
            if all(one != two for one, two in zip(first, second)):
                break
        wiring[column] = [tuple(sorted(pair)) for pair in zip(first, second)]
    return wiring


def search(seed, limit):
    """The first drawn wiring that meets every constraint, and the number of draws it took."""
    generator = random.Random(seed)
    for count in range(1, limit + 1):
        wiring = draw(generator)
        if meets_constraints(wiring):
            return wiring, count
    raise MatrixError(f"no wiring meets the constraints in {limit} draws from seed {seed}")


def matrix_nets(wiring):
    """{net: (source node, every node on it)} of the merged model, over its sixteen nodes."""
    nets = {}
    for column in COLUMNS:
        for row, pair in enumerate(wiring[column]):
            driven = merged(node(column, row))
            for index in pair:
                source = merged(node(previous(column), index))
                nets.setdefault(source, (source, {source}))[1].add(driven)
    return {name: (source, frozenset(pins)) for name, (source, pins) in nets.items()}


def cell_nets(wiring):
    """matrix_nets with the four blocks around the matrix as nodes of their own: the two GATE
    chains, the D inverter and the Q C-element. Node ak stands for ek, the gates between them and
    ak itself, so its chain's gate_b and gate_bb, d_b and, for a1 and a3, e1 and e3 reach it."""
    nets = dict(matrix_nets(wiring))
    nets["GATE"] = ("chain1", frozenset({"chain1", "chain2"}))
    for chain, rows in (("chain1", ("a1", "a2")), ("chain2", ("a3", "a4"))):
        number = chain[-1]
        nets[f"gate_b{number}"] = (chain, frozenset({chain, *rows}))
        nets[f"gate_bb{number}"] = (chain, frozenset({chain, *rows}))
    nets["d_b"] = ("data", frozenset({"data", "a1", "a2", "a3", "a4"}))
    nets["e1"] = ("a1", frozenset({"a1", "output"}))
    nets["e3"] = ("a3", frozenset({"a3", "output"}))
    return nets


def row_nets(wiring):
    """The nets of the drawn row: the GATE chains, the D inverter and the eight transmission gates
    are one block (inputs) and the Q C-element another (output), and every C-element of columns b
    to e is a node of its own. ak lives in the inputs block, and ek reaches it through its feedback
    gate; e1 and e3 also reach the output."""
    nets = {}
    for column in COLUMNS:
        for row, pair in enumerate(wiring[column]):
            driven = node(column, row)
            for index in pair:
                source = node(previous(column), index)
                origin = "inputs" if source[0] == "a" else source
                nets.setdefault(source, (origin, {origin}))[1].add(driven)
    for row in range(ROWS):
        last = node("e", row)
        nets[last] = (last, {last, "inputs"} | ({"output"} if row in (0, 2) else set()))
    return {name: (source, frozenset(pins)) for name, (source, pins) in nets.items()}


ROW_ENDS = ("inputs", "output")
MOST_NODES = 20


def separation(nets, passing=False, ends=(None, None)):
    """The least, over every order of the nodes in a row, of the most nets that a cut of the row meets.

    nets maps each net's name to its source node and all of its nodes. With passing false a cut lies between
    two neighbouring nodes and meets each net that has nodes on both sides. With passing true a
    cut runs through a node and meets each net that has nodes on both sides, but for the net that
    the node drives, which crosses on the node's own output wire. Returns (width, order, the count
    at each cut of that order). ends names a node that must come first and one that must come
    last, or None for either. Exact, by dynamic programming over the sets of nodes placed first."""
    nodes = sorted(set().union(*(pins for _, pins in nets.values()))) if nets else []
    if not nodes or any(len(pins) < 2 or source not in pins for source, pins in nets.values()):
        raise MatrixError("each net needs its source and at least one other node")
    if len(nodes) > MOST_NODES:
        raise MatrixError(f"{len(nodes)} nodes, more than the {MOST_NODES} this exact search takes")
    if any(end is not None and end not in nodes for end in ends) or (ends[0] is not None and ends[0] == ends[1]):
        raise MatrixError(f"ends {ends} are not two nodes of the nets")
    first, final = (None if end is None else nodes.index(end) for end in ends)
    count = len(nodes)
    bit = {name: 1 << index for index, name in enumerate(nodes)}
    masks = [(nodes.index(source), sum(bit[name] for name in pins)) for source, pins in nets.values()]
    full = (1 << count) - 1
    sets = numpy.arange(1 << count, dtype=numpy.int64)

    def costs(placed, index):
        """The count at the cut that places node index after the sets placed."""
        added = 1 << index
        total = numpy.zeros(len(placed), dtype=numpy.int64)
        if passing:
            rest = full & ~placed & ~added
            for source, mask in masks:
                if source != index:
                    total += ((placed & mask) != 0) & ((rest & mask) != 0)
        else:
            after = placed | added
            for _, mask in masks:
                total += ((after & mask) != 0) & ((~after & full & mask) != 0)
        return total

    sizes = numpy.zeros(1 << count, dtype=numpy.int64)
    for index in range(count):
        sizes += (sets >> index) & 1
    best = numpy.full(1 << count, count * len(masks) + 1, dtype=numpy.int64)
    best[0] = 0
    last = numpy.full(1 << count, -1, dtype=numpy.int64)
    for size in range(1, count + 1):
        layer = sets[sizes == size]
        if first is not None:
            layer = layer[(layer >> first) & 1 == 1]
        for index in range(count):
            if (index == first and size > 1) or (index == final and size < count):
                continue
            holding = layer[(layer >> index) & 1 == 1]
            before = holding & ~(1 << index)
            width = numpy.maximum(best[before], costs(before, index))
            better = width < best[holding]
            best[holding[better]] = width[better]
            last[holding[better]] = index
    order = []
    placed = full
    while placed:
        index = int(last[placed])
        order.append(nodes[index])
        placed &= ~(1 << index)
    order.reverse()
    counts = []
    placed = 0
    for name in order:
        index = nodes.index(name)
        counts.append(int(costs(numpy.array([placed], dtype=numpy.int64), index)[0]))
        placed |= 1 << index
    if not passing:
        counts = counts[:-1]
    return int(best[full]), order, counts


def scan_separations(seed, count, limit):
    """{(matrix crossing, matrix passing, cell crossing, cell passing): wirings} over the first
    `count` drawn wirings from seed that meet every constraint."""
    generator = random.Random(seed)
    found = {}
    met = 0
    for _ in range(limit):
        wiring = draw(generator)
        if meets_constraints(wiring):
            key = tuple(separation(nets(wiring), passing)[0] for nets in (matrix_nets, cell_nets) for passing in (False, True))
            found[key] = found.get(key, 0) + 1
            met += 1
            if met == count:
                return found
    raise MatrixError(f"only {met} of {count} wirings met the constraints in {limit} draws from seed {seed}")


def separation_report(wiring):
    """Lines that give each separation of a wiring with an order that reaches it."""
    lines = []
    models = (("matrix", matrix_nets(wiring), (None, None)), ("cell", cell_nets(wiring), (None, None)), ("row", row_nets(wiring), ROW_ENDS))
    for label, nets, ends in models:
        for passing, what in ((False, "crossing a line between two neighbouring nodes"), (True, "passing a node, but for the node's own output")):
            width, order, counts = separation(nets, passing, ends)
            lines.append(f"{label} {'passing' if passing else 'crossing'} {width}: least over every order of the most nets {what}")
            lines.append(f"  order {' '.join(order)}")
            lines.append(f"  counts {' '.join(str(value) for value in counts)}")
    return lines


def instances(wiring):
    lines = []
    for column in COLUMNS:
        for row, pair in enumerate(wiring[column]):
            first, second = (node(previous(column), index) for index in pair)
            subcircuit = "kilt_isst" if (column, row) == ISST else "kilt_ce2"
            lines.append(f"x{node(column, row)} {node(column, row)} {first} {second} VDD VSS {subcircuit}")
    return lines


def rewrite(text, wiring, command):
    lines = text.splitlines()
    try:
        begin, end = lines.index(BEGIN), lines.index(END)
    except ValueError as error:
        raise MatrixError("the schematic has no matrix wiring markers") from error
    title = lines[0].split(";")[0]
    lines = [f"{title}; its matrix wiring is written by {command}"] + lines[1 : begin + 1] + instances(wiring) + lines[end:]
    return "\n".join(lines) + "\n"


def read_wiring(text):
    """The wiring of the matrix block of a schematic."""
    lines = text.splitlines()
    try:
        block = lines[lines.index(BEGIN) + 1 : lines.index(END)]
    except ValueError as error:
        raise MatrixError("the schematic has no matrix wiring markers") from error
    wiring = {column: [None] * ROWS for column in COLUMNS}
    for line in block:
        words = line.split()
        if len(words) != 7 or words[0] != f"x{words[1]}":
            raise MatrixError(f"unreadable matrix line: {line}")
        column, row = words[1][0], int(words[1][1:]) - 1
        pair = tuple(int(name[1:]) - 1 for name in words[2:4])
        if column not in COLUMNS or any(name[0] != previous(column) for name in words[2:4]):
            raise MatrixError(f"matrix line out of column order: {line}")
        wiring[column][row] = tuple(sorted(pair))
    if any(pair is None for pairs in wiring.values() for pair in pairs):
        raise MatrixError("the matrix block does not wire every device")
    return wiring


def drops(text):
    """(device, dropped input, kept input, schematic) for each C-element input moved onto the other one."""
    wiring = read_wiring(text)
    lines = text.splitlines()
    found = []
    for column in COLUMNS:
        for row, pair in enumerate(wiring[column]):
            names = [node(previous(column), index) for index in pair]
            old = next(line for line in lines if line.startswith(f"x{node(column, row)} "))
            for dropped, kept in ((names[0], names[1]), (names[1], names[0])):
                new = old.replace(f" {names[0]} {names[1]} ", f" {kept} {kept} ")
                found.append((node(column, row), dropped, kept, text.replace(old + "\n", new + "\n")))
    return found


def broken_triples(netlist, description):
    """Triples of storage nodes whose upset the switch-level analysis finds unrecovered in either stored value."""
    analysis = switchlevel.analyse(netlist, description, "ki_mtxlat_1")
    triples = list(itertools.combinations(analysis.storage, 3))
    results = analysis.upsets(triples)
    return sorted({analysis.label(nets) for (nets, _), found in results.items() if found != "recovered"})


def drop_table(schematic, description, folder):
    """[(device, dropped input, kept input, broken triples)] of every single-interlock drop."""
    rows = []
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for device, dropped, kept, text in drops(Path(schematic).read_text()):
        path = folder / f"drop_{device}_{dropped}.spice"
        path.write_text(text)
        rows.append((device, dropped, kept, len(broken_triples(path, description))))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.matrix")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--limit", type=int, default=100000, help="most wirings drawn")
    parser.add_argument("--write", help="schematic whose matrix block is rewritten")
    parser.add_argument("--drops", help="schematic whose single-interlock drops are analysed instead of a search")
    parser.add_argument("--separation", help="schematic whose matrix and cell are laid in a row, for the least nets across a cut")
    parser.add_argument("--separations", type=int, help="the separations of this many drawn wirings that meet the constraints")
    arguments = parser.parse_args(argv)
    if arguments.separation:
        try:
            lines = separation_report(read_wiring(Path(arguments.separation).read_text()))
        except (MatrixError, OSError) as error:
            print(f"matrix: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    if arguments.separations:
        try:
            found = scan_separations(arguments.seed, arguments.separations, arguments.limit)
        except MatrixError as error:
            print(f"matrix: {error}", file=sys.stderr)
            return 1
        print(f"separations of the first {arguments.separations} wirings from seed {arguments.seed} that meet the constraints")
        print("matrix crossing, matrix passing, cell crossing, cell passing: wirings")
        for key in sorted(found):
            print(f"{' '.join(str(value) for value in key)}: {found[key]}")
        return 0
    if arguments.drops:
        try:
            description = Path(arguments.drops).with_suffix(".toml")
            rows = drop_table(arguments.drops, description, "build/matrix_drops")
        except (MatrixError, switchlevel.SwitchError, OSError) as error:
            print(f"matrix: {error}", file=sys.stderr)
            return 1
        for device, dropped, kept, count in rows:
            print(f"{device}: {dropped} moved onto {kept}, {count} triples broken")
        return 0
    try:
        wiring, count = search(arguments.seed, arguments.limit)
        if arguments.write:
            path = Path(arguments.write)
            command = COMMAND.format(seed=arguments.seed, limit=arguments.limit, path=arguments.write)
            path.write_text(rewrite(path.read_text(), wiring, command))
    except (MatrixError, OSError) as error:
        print(f"matrix: {error}", file=sys.stderr)
        return 1
    print(f"wiring found after {count} draws from seed {arguments.seed}")
    for line in instances(wiring):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
