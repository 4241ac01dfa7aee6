"""Refuses built cells whose GDS files share a subcell name, which a merged block GDS would mix up."""

import argparse
import sys
from pathlib import Path

import klayout.db as db


class SubcellError(Exception):
    pass


def names(path):
    """(top cell name, set of subcell names) of one GDS file."""
    path = Path(path)
    if not path.is_file():
        raise SubcellError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SubcellError(f"{path} is not readable GDS: {error}") from error
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise SubcellError(f"{path} has {len(tops)} top cells")
    return tops[0], {cell.name for cell in layout.each_cell()} - {tops[0]}


def clashes(paths):
    """Lines naming every cell name that two of the files define differently."""
    owners = {}
    for path in paths:
        top, subcells = names(path)
        for name in subcells | {top}:
            owners.setdefault(name, []).append(Path(path).name)
    found = []
    for name, where in sorted(owners.items()):
        if len(where) > 1:
            found.append(f"{name} is in {', '.join(where)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.subcells")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        found = clashes(arguments.gds)
    except SubcellError as error:
        print(f"subcells: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"subcells: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
