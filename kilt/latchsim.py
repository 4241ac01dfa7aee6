"""Schematic-level ngspice runs of a latch: transparent delay, hold and charge strikes in hold."""

import argparse
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kilt import measure, spice, switchlevel
from kilt.seu.strike import pacing, source_lines
from kilt.cell import CellError, load_cell, stored_levels
from kilt.characterise import pwl, ramp

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

DATA_SLEW = 0.0966
GATE_SLEW = 0.0186
LOAD = 0.0234
STEP = 0.01
QUIET_STEP = 0.02
SETTLE = 3.0

CHARGE = 100e-15
STRIKE_AFTER = 2.0
STRIKE_STOP = 5.0

MATRIX = "ki_mtxlat_1"
DICE = "ki_dicelat_1"
# a1 and e1 are joined by the feedback gate in hold, and e1 drives one input of the Q C-element
STRIKES = ((MATRIX, ("a1", "b2", "c3")), (MATRIX, ("a1",)), (MATRIX, ("e1",)), (DICE, ("x1", "x3")))


def schematic(name, folder):
    """The cell of cells/NAME with its schematic as ngspice reads it.

    The kit's devices are subcircuits in its ngspice models, so each M line becomes an X line.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.write_text(re.sub(r"^m", "xm", (CELLS / name / f"{name}.spice").read_text(), flags=re.M | re.I))
    return load_cell(CELLS / name / f"{name}.toml", netlist)


def transistors(name):
    _, devices = switchlevel.read_netlist(CELLS / name / f"{name}.spice", name)
    return len(devices)


def simulate(cell, where, sources, stop, step, folder, extra=(), probes=()):
    """Waveforms of one copy of the cell (xdut) with Q loaded, times in ns."""
    nodes = " ".join(cell.node(port) for port in cell.ports)
    lines = [f"* {cell.name} at {where.name}", spice.header(where).rstrip(), f".include {cell.netlist}"]
    lines += [f"xdut {nodes} {cell.name}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cload {cell.node(cell.output)} 0 {LOAD}p"]
    for pin, points in sources.items():
        terms = " ".join(f"{time:.6g}n {level:.6g}" for time, level in points)
        lines.append(f"v{cell.node(pin)} {cell.node(pin)} 0 pwl({terms})")
    lines += list(extra)
    names = [f"v({cell.node(pin)})" for pin in cell.inputs + [cell.output]] + [f"v(xdut.{node})" for node in cell.storage]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step}n {stop}n 0 {step}n"]
    lines += ["wrdata wave.txt " + " ".join(names + list(probes)), "quit", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder)
    wave = spice.waveforms(Path(folder) / "wave.txt")
    wave["time"] = wave["time"] * 1e9
    return wave


def trace(cell, wave, node):
    return wave[f"v({cell.node(node)})" if node == cell.output else f"v(xdut.{node})"]


def levels(cell, wave, when):
    return {node: measure.value_at(wave["time"], trace(cell, wave, node), when) for node in [cell.output, *cell.storage]}


# transparent delay and hold

def sizing(where, folder):
    """D to Q delays while transparent, and the levels held after D moves away from each stored value."""
    cell = schematic(MATRIX, folder)
    vdd = where.vdd
    data, gate = ramp(DATA_SLEW), ramp(GATE_SLEW)
    # bit, GATE falls, D moves away
    holds = [(1, 5.0, 5.5), (0, 10.5, 11.0)]
    stop = holds[-1][2] + SETTLE
    sources = {
        cell.data: pwl(0, [(0.5, data, 1), (2.0, data, 0), (3.5, data, 1), (5.5, data, 0), (11.0, data, 1)], vdd),
        cell.enable: pwl(1, [(5.0, gate, 0), (9.0, gate, 1), (10.5, gate, 0)], vdd),
    }
    wave = simulate(cell, where, sources, stop, STEP, folder)
    time, d, q = wave["time"], wave["v(d)"], wave["v(q)"]

    found = {"corner": where.name, "vdd": vdd, "delay": {}, "followed": {}, "hold": {}}
    for side, rising, start, end in (("rise", True, 0.5, 2.0), ("fall", False, 2.0, 3.5)):
        found["delay"][side] = measure.delay(time, d, q, vdd, rising, rising, start, end)
        found["followed"][side] = not measure.settled({"Q": measure.value_at(time, q, end)}, {"Q": int(rising)}, vdd)
    for bit, closed, moved in holds:
        window = (time >= closed) & (time <= moved + SETTLE)
        found["hold"][bit] = {
            "unsettled": measure.settled(levels(cell, wave, moved + SETTLE), stored_levels(cell, bit), vdd),
            "q_excursion": float(np.max(np.abs(q[window] - bit * vdd))),
        }
    return found


# strikes in hold

def strike(name, nodes, bit, folder, where=None):
    """Strikes the nodes together in hold with D moved away from the stored bit, and judges the cell 5 ns later."""
    where = where or spice.corner("typ")
    cell = schematic(name, folder)
    vdd = where.vdd
    closed = 1.0
    at = closed + STRIKE_AFTER
    stop = at + STRIKE_STOP
    expected = stored_levels(cell, bit)
    sources = {
        cell.data: pwl(bit, [(1.5, ramp(DATA_SLEW), 1 - bit)], vdd),
        cell.enable: pwl(1, [(closed, ramp(GATE_SLEW), 0)], vdd),
    }
    extra, meters = pacing(at), []
    for node in nodes:
        extra += source_lines(node, f"xdut.{node}", expected[node], CHARGE * 1e15, at)
        meters.append(f"i(vmeter_{node})")
    wave = simulate(cell, where, sources, stop, QUIET_STEP, folder, extra, meters)
    time = wave["time"]

    after = time >= at
    distance = {node: np.abs(trace(cell, wave, node) - level * vdd) for node, level in expected.items()}
    away = np.any([distance[node] > measure.SETTLED_SHARE * vdd for node in expected], axis=0) & after
    wrong = (distance[cell.output] > vdd / 2)[:-1] & after[:-1]
    final = levels(cell, wave, stop)
    unsettled = measure.settled(final, expected, vdd)
    recovery = None
    if not unsettled:
        recovery = float(time[np.nonzero(away)[0][-1] + 1] - at) if away.any() else 0.0
    analysis = switchlevel.analyse(CELLS / name / f"{name}.spice", CELLS / name / f"{name}.toml")
    struck = tuple(analysis.network.index[node] for node in nodes)
    return {
        "cell": name,
        "output": cell.output,
        "nodes": nodes,
        "bit": bit,
        "vdd": vdd,
        "before": measure.settled(levels(cell, wave, at), expected, vdd),
        "charge": {node: measure.integral(time, wave[f"i(vmeter_{node})"], at - 0.1, stop) * 1e-9 for node in nodes},
        "peak": {node: float(np.max(wave[f"i(vmeter_{node})"])) for node in nodes},
        "excursion": {node: float(np.max(distance[node][after])) for node in expected},
        "q_wrong": float(np.sum(np.diff(time)[wrong])),
        "recovery": recovery,
        "final": final,
        "unsettled": unsettled,
        "verdict": "unrecovered" if unsettled else "recovered",
        "switch": analysis.upsets([struck])[(struck, bit)],
    }


# figures

def everything(folder, corners=("typ", "slow", "hot")):
    folder = Path(folder)
    calls = [lambda name=name: sizing(spice.corner(name), folder / name) for name in corners]
    for name, nodes in STRIKES:
        for bit in (0, 1):
            run = folder / f"{name}_{'_'.join(nodes)}_{bit}"
            calls.append(lambda name=name, nodes=nodes, bit=bit, run=run: strike(name, nodes, bit, run))
    with ThreadPoolExecutor(len(calls)) as pool:
        results = list(pool.map(lambda call: call(), calls))
    return results[: len(corners)], results[len(corners) :]


def report(sizings, strikes):
    lines = [f"{MATRIX}: {transistors(MATRIX)} transistors", "", "corner  rise (ns)  fall (ns)  hold 0  hold 1"]
    for found in sizings:
        held = ["held" if not found["hold"][bit]["unsettled"] else "lost" for bit in (0, 1)]
        lines.append(f"{found['corner']:<6}  {found['delay']['rise']:9.4f}  {found['delay']['fall']:9.4f}  {held[0]:<6}  {held[1]}")
    for found in strikes:
        nodes = found["nodes"]
        others = {node: value for node, value in found["excursion"].items() if node not in nodes}
        worst = max(others, key=others.get)
        recovery = "some node still away"
        if found["recovery"] is not None:
            recovery = f"every node within 10% of VDD after {found['recovery']:.3f} ns"
        lines += [
            "",
            f"{found['cell']} holding {found['bit']}, {' '.join(nodes)} struck: {found['verdict']}, switch level {found['switch']}",
            "  charge (fC): " + " ".join(f"{node}={found['charge'][node] * 1e15:.2f}" for node in nodes),
            "  peak excursion (V): " + " ".join(f"{node}={found['excursion'][node]:.3f}" for node in nodes),
            f"  largest other excursion (V): {worst}={others[worst]:.3f}",
            f"  Q past VDD/2 for {found['q_wrong']:.3f} ns (largest Q excursion {found['excursion'][found['output']]:.3f} V), {recovery}",
            "  final (V): " + " ".join(f"{node}={found['final'][node]:.3f}" for node in ["Q", *nodes]),
        ]
        if found["unsettled"]:
            lines.append(f"  away from the stored value: {' '.join(found['unsettled'])}")
    for name in dict.fromkeys(found["cell"] for found in strikes):
        longest = max(found["q_wrong"] for found in strikes if found["cell"] == name)
        lines += ["", f"{name}: longest time Q spent past VDD/2 in these strikes {longest:.3f} ns"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.latchsim")
    parser.add_argument("--runs", help="folder for the ngspice runs (default: a temporary folder)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.runs:
            found = everything(arguments.runs)
        else:
            with tempfile.TemporaryDirectory() as folder:
                found = everything(folder)
    except (spice.SpiceError, measure.MeasureError, switchlevel.SwitchError, CellError) as error:
        print(f"latchsim: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(*found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
