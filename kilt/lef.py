"""LEF abstracts of KILT row cells, written from the built GDS."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

SITE = "CoreSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL3 = (30, 0)
BOUNDARY = (189, 4)

# the platform's power grid lands via stacks with Metal2 and Metal3 pads as
# wide as the rails, so a cell's own Metal2 and Metal3 stay between these
UPPER_METAL_BAND = (0.43, 3.35)

TRACK_X = 0.48
TRACK_Y = 0.42
VIA1_WINDOW = (0.29, 0.21)

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def pin_directions(schematic, cell):
    """{port: LEF direction} from the *.PININFO line of the cell's subcircuit."""
    if not Path(schematic).is_file():
        raise LefError(f"no schematic {schematic}")
    text = Path(schematic).read_text()
    body = re.search(rf"^\.SUBCKT\s+{cell}\s+([^\n]*)\n(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not body:
        raise LefError(f"{schematic}: no subcircuit {cell}")
    ports = body[1].split()
    info = re.findall(r"^\*\.PININFO\s+(.*)$", body[2], re.M)
    found = {}
    for word in " ".join(info).split():
        name, _, kind = word.partition(":")
        if kind not in DIRECTIONS:
            raise LefError(f"{schematic}: unreadable PININFO entry {word!r}")
        found[name] = DIRECTIONS[kind]
    missing = [port for port in ports if port not in found]
    if missing:
        raise LefError(f"{schematic}: no PININFO for {', '.join(missing)}")
    return {port: found[port] for port in ports}


def _region(cell, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(cell, layout):
    index = layout.find_layer(*METAL1_TEXT)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each() if shape.is_text()]


def _rectangles(region, dbu):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError("a Metal1 shape is not Manhattan")
            boxes.append(box)
    return sorted((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu) for box in boxes)


def _antenna(pin_metal, contacts, activ, poly):
    """Gate and diffusion areas under the contacts of one pin's Metal1, in um2."""
    touched = contacts & pin_metal
    gates = poly.interacting(touched) & activ
    diffusion = (activ - poly).interacting(touched)
    return gates.area(), diffusion.area()


def on_track(pin_metal, dbu):
    """The first track crossing where the pin has room for a Via1 and its enclosures, or None."""
    frame = pin_metal.bbox()
    step_x, step_y = round(TRACK_X / dbu), round(TRACK_Y / dbu)
    long, short = (round(size / dbu / 2) for size in VIA1_WINDOW)
    for k in range(-(-frame.left // step_x), frame.right // step_x + 1):
        for j in range(-(-frame.bottom // step_y), frame.top // step_y + 1):
            x, y = k * step_x, j * step_y
            for half_x, half_y in ((long, short), (short, long)):
                window = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                if (window - pin_metal).is_empty():
                    return x * dbu, y * dbu
    return None


def _read(gds, cell_name):
    if not Path(gds).is_file():
        raise LefError(f"no GDS {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds} is not a readable layout: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds} has no cell {cell_name}")
    return layout, cell


def check_upper_metal(layout, cell):
    """Refuses Metal2 or Metal3 outside the band that the power grid's via stacks leave free."""
    low, high = (round(edge / layout.dbu) for edge in UPPER_METAL_BAND)
    for name, layer in (("Metal2", METAL2), ("Metal3", METAL3)):
        region = _region(cell, layout, layer)
        if region.is_empty():
            continue
        frame = region.bbox()
        if frame.bottom < low or frame.top > high:
            raise LefError(f"{cell.name}: {name} spans y = {frame.bottom * layout.dbu:.3f} to {frame.top * layout.dbu:.3f} um, "
                           f"outside {UPPER_METAL_BAND[0]} to {UPPER_METAL_BAND[1]} um")


def upper_metal_in_band(gds, cell_name):
    layout, cell = _read(gds, cell_name)
    check_upper_metal(layout, cell)


def abstract(gds, cell_name, schematic):
    """The LEF text of one cell."""
    layout, cell = _read(gds, cell_name)
    dbu = layout.dbu
    check_upper_metal(layout, cell)

    boundary = _region(cell, layout, BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{cell_name}: no boundary shape on {BOUNDARY[0]}/{BOUNDARY[1]}")
    frame = boundary.bbox()
    width, height = frame.width() * dbu, frame.height() * dbu
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(f"{cell_name}: boundary does not start at the origin")
    if abs(height - ROW_HEIGHT) > 1e-6 or abs(width / SITE_WIDTH - round(width / SITE_WIDTH)) > 1e-6:
        raise LefError(f"{cell_name}: {width:g} by {height:g} um is not a whole number of {SITE} sites")

    metal1 = _region(cell, layout, METAL1)
    contacts = _region(cell, layout, CONT)
    activ = _region(cell, layout, ACTIV)
    poly = _region(cell, layout, GATPOLY)
    directions = pin_directions(schematic, cell_name)

    labels = _labels(cell, layout)
    unknown = sorted({name for name, _ in labels} - set(directions))
    if unknown:
        raise LefError(f"{cell_name}: labels {', '.join(unknown)} name no port of the schematic")

    pins, used = {}, db.Region()
    for name in directions:
        points = [position for label, position in labels if label == name]
        if not points:
            raise LefError(f"{cell_name}: port {name} has no Metal1 label")
        shapes = db.Region()
        for point in points:
            hit = [polygon for polygon in metal1.each() if polygon.inside(point)]
            if not hit:
                raise LefError(f"{cell_name}: label {name} is not on Metal1")
            shapes.insert(hit)
        shapes.merge()
        if not (shapes & used).is_empty():
            raise LefError(f"{cell_name}: port {name} shares Metal1 with another port")
        if name not in SUPPLIES and on_track(shapes, dbu) is None:
            raise LefError(f"{cell_name}: pin {name} covers no track crossing with room for a Via1")
        used += shapes
        pins[name] = shapes

    lines = [f"MACRO {cell_name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {SITE} ;"]
    for name, direction in directions.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;"]
        if name in SUPPLIES:
            lines += [f"    USE {SUPPLIES[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
            gate_area, diffusion_area = _antenna(pins[name], contacts, activ, poly)
            scale = dbu * dbu
            if gate_area:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area * scale:.4f} LAYER Metal1 ;"]
            if diffusion_area:
                lines.append(f"    ANTENNADIFFAREA {diffusion_area * scale:.4f} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;" for left, bottom, right, top in _rectangles(pins[name], dbu)]
        lines += ["    END", f"  END {name}"]

    obstruction = {"Metal1": metal1 - used, "Metal2": _region(cell, layout, METAL2), "Metal3": _region(cell, layout, METAL3)}
    if any(not region.is_empty() for region in obstruction.values()):
        lines.append("  OBS")
        for layer, region in obstruction.items():
            if not region.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;" for left, bottom, right, top in _rectangles(region, dbu)]
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return "\n".join(lines) + "\n"


def write(gds, cell_name, schematic, output):
    body = abstract(gds, cell_name, schematic)
    header = [f"# generated by python3 -m kilt.lef {cell_name}, from {gds} and {schematic}",
              "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(header) + body + "\nEND LIBRARY\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kilt.lef", description="Write a row cell's LEF abstract from its GDS.")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--schematic", help="default cells/CELL/CELL.spice")
    parser.add_argument("--output", help="default build/lef/CELL.lef")
    args = parser.parse_args(argv)
    gds = args.gds or f"build/gds/{args.cell}.gds"
    schematic = args.schematic or f"cells/{args.cell}/{args.cell}.spice"
    output = args.output or f"build/lef/{args.cell}.lef"
    try:
        write(gds, args.cell, schematic, output)
    except (LefError, OSError) as error:
        print(f"kilt.lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
