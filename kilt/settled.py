"""Supply current of a C-element at the DC operating point of each settled state, as a signoff bench."""

import argparse
import os
import sys
from pathlib import Path

from kilt import characterise, measure, spice
from kilt.cell import CellError, description_path, load_cell, stored_levels
from kilt.characterise import CharacteriseError
from kilt.spice import Corner, SpiceError


class StateLost(CharacteriseError):
    pass


def seeds(cell, entries, vdd):
    """Node voltages that seed each copy's operating point in its own state."""
    found = {}
    for copy, (_, _, _, bit) in enumerate(entries):
        for net, level in stored_levels(cell, bit).items():
            node = cell.node(net, f"_{copy}") if net == cell.output else f"x{copy}.{net}"
            found[node] = level * vdd
    return found


def deck(cell, where, entries, header):
    text, _ = characterise.leakage_deck(
        cell, where, entries, transient=False, nodesets=seeds(cell, entries, where.vdd), header=header
    )
    return text


def currents(cell, entries, text, vdd):
    """{when: supply current in nA} from what ngspice printed, after checking each state held."""
    values = spice.printed(text)
    found = {}
    for copy, (when, _, _, bit) in enumerate(entries):
        try:
            levels = {net: values[f"s{copy}_level_{net.lower()}"] for net in [cell.output] + list(cell.storage)}
            supply = values[f"s{copy}_current_vvdd_{copy}"]
        except KeyError as error:
            raise CharacteriseError(f"state {when}: ngspice printed no {error.args[0]}") from error
        wrong = measure.settled(levels, stored_levels(cell, bit), vdd)
        if wrong:
            raise StateLost(f"state {when}: {', '.join(wrong)} settled on the other stored value")
        found[when] = -supply * 1e9
    return found


def worst(found):
    """The state with the largest current, and that current."""
    if not found:
        raise CharacteriseError("no settled state was measured")
    when = max(found, key=found.get)
    return when, found[when]


def corner_from_environment():
    try:
        return Corner(
            os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), "",
        )
    except (KeyError, ValueError) as error:
        raise CharacteriseError(f"signoff's corner is not in the environment ({error})") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.settled")
    parser.add_argument("cell")
    parser.add_argument("--descriptions", default="cells", help="folder of NAME/NAME.toml, or of NAME.toml")
    arguments = parser.parse_args(argv)
    try:
        where = corner_from_environment()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cell = load_cell(description_path(arguments.descriptions, arguments.cell), os.environ["SIGNOFF_NETLIST"])
        entries = characterise.states(cell)
        printed = spice.run(deck(cell, where, entries, header), os.environ.get("SIGNOFF_DIR", "."))
        found = currents(cell, entries, printed, where.vdd)
    except (CellError, CharacteriseError, SpiceError, KeyError, OSError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    for when, current in found.items():
        print(f"state {when}: {current:.4g} nA")
    when, current = worst(found)
    print(f"worst state {when}")
    print(f"worst_na = {current:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
