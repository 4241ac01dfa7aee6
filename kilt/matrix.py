"""Wiring search for the 4x4 matrix of ki_mtxlat_1, and the matrix block of its schematic."""

import argparse
import itertools
import random
import sys
from pathlib import Path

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
        if well_formed(wiring) and isst_reaches_last_column(wiring) and not failures(inputs(wiring)):
            return wiring, count
    raise MatrixError(f"no wiring meets the constraints in {limit} draws from seed {seed}")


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
    arguments = parser.parse_args(argv)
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
