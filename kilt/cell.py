"""Cell descriptions: kind, pins and stored levels of a cell, read beside its netlist."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kilt import spice
from kilt.spice import SpiceError

KINDS = ("celement", "latch")
# ns that an arc run allows the output to finish an edge at no load and typ, unless the
# description sets settle_ns
SETTLE_NS = 0.6


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    kind: str
    inputs: list
    output: str
    storage: dict
    netlist: Path
    ports: list
    data: str = ""
    enable: str = ""
    area: float = 0.0
    settle: float = SETTLE_NS
    nets: list = field(default_factory=list)

    def node(self, port, copy=""):
        return f"{port.lower()}{copy}"


def read_area(lef):
    if lef is None:
        return 0.0
    path = Path(lef)
    if not path.is_file():
        raise CellError(f"no LEF {lef}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if not size:
        raise CellError(f"{lef}: no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


def internal_nets(netlist, name):
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise CellError(f"{netlist}: no subcircuit {name}")
    ports = set(body[1].split())
    nets = set()
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        count = {"x": 4, "m": 4, "c": 2, "r": 2}.get(words[0][0].lower())
        if count:
            nets.update(words[1 : 1 + count])
    return sorted(nets - ports)


def description_path(folder, name):
    """folder/NAME/NAME.toml, as in cells/, or else folder/NAME.toml, as in tests/cases/."""
    nested = Path(folder) / name / f"{name}.toml"
    return nested if nested.is_file() else Path(folder) / f"{name}.toml"


def read_description(description):
    path = Path(description)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{description}: unreadable cell description ({error})") from error


def load_cell(description, netlist, lef=None):
    """The cell of a description, checked against its netlist."""
    path = Path(description)
    table = read_description(path)
    name = table.get("cell") or path.stem
    kind = table.get("kind")
    if kind not in KINDS:
        raise CellError(f"{description}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
    try:
        cell = Cell(
            name=name,
            kind=kind,
            inputs=list(table["inputs"]),
            output=table["output"],
            storage=dict(table.get("storage", {})),
            netlist=Path(netlist).resolve(),
            ports=spice.ports(netlist, name),
            data=table.get("data", ""),
            enable=table.get("enable", ""),
            area=read_area(lef),
            settle=float(table.get("settle_ns", SETTLE_NS)),
        )
    except KeyError as error:
        raise CellError(f"{description}: no {error.args[0]}") from error
    except (TypeError, ValueError) as error:
        raise CellError(f"{description}: unreadable settle_ns ({error})") from error
    except SpiceError as error:
        raise CellError(str(error)) from error
    if not cell.settle > 0:
        raise CellError(f"{description}: settle_ns must be a positive time, not {cell.settle}")
    if kind == "celement" and len(cell.inputs) != 2:
        raise CellError(f"{description}: a C-element has two inputs")
    if kind == "latch" and {cell.data, cell.enable} != set(cell.inputs):
        raise CellError(f"{description}: a latch needs data and enable among its inputs")
    for node, polarity in cell.storage.items():
        if polarity.lstrip("!") != cell.output:
            raise CellError(f"{description}: storage node {node} must follow {cell.output} or !{cell.output}")
    missing = [port for port in cell.inputs + [cell.output, "VDD", "VSS"] if port not in cell.ports]
    if missing:
        raise CellError(f"{netlist}: {name} has no port {', '.join(missing)}")
    cell.nets = internal_nets(netlist, name)
    for node in cell.storage:
        if node not in cell.nets:
            raise CellError(f"{netlist}: {name} has no net {node}")
    return cell


def stored_levels(cell, bit):
    """{net: 0 or 1} for the output and every storage node when the cell stores bit."""
    levels = {cell.output: bit}
    for node, polarity in cell.storage.items():
        levels[node] = bit if not polarity.startswith("!") else 1 - bit
    return levels
