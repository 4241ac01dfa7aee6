"""Characterisation of KILT cells from the netlist that `signoff extract` writes."""

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kilt import measure, spice
from kilt.cell import CellError, description_path, load_cell, stored_levels
from kilt.measure import MeasureError
from kilt.spice import SpiceError

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 2.5074)
WIDTH_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)

# the index slew is the 20% to 80% time of a straight ramp
RAMP_SHARE = 0.6
FAST_SLEW = SLEWS[0]
CAPACITANCE_POINT = (1, 1)

# constraint and width trials start from the DC point of the transparent latch
LEAD = 0.3
CONSTRAINT_STEP = 0.02
SLOW_STEP = 0.05
MIN_WINDOW = 2.0
WINDOW_FACTOR = 3.0
REFERENCE_AHEAD = 3.0
PUSHOUT = 1.2
CONSTRAINT_STEPS = 6
FIRST_STEPS = 10
FIRST_BRACKET = (-1.0, 1.0)
BRACKET_TRIES = 4
WIDTH_START = 0.7
WIDTH_SPAN = 0.2
WIDTH_STEPS = 6

CAPTURED, MIXED, KEPT = "captured", "mixed", "kept"


class CharacteriseError(Exception):
    pass


def ramp(slew):
    return slew / RAMP_SHARE


def edge_step(slew, load):
    """Largest time step of an arc run: a tenth of the faster of the input ramp and the output edge."""
    return max(0.002, min(ramp(slew), 0.03 + 4.0 * load) / 10)


def settle_time(load, where, unloaded):
    """Time allowed for the output to finish an edge into `load` pF, from `unloaded` ns at no load."""
    scale = 1.0 if where.process == "tt" and where.vdd >= 1.2 else 1.6
    return scale * (unloaded + 16.0 * load)


# waveforms

def pwl(level, edges, vdd):
    """Points of a piecewise-linear source: a start level, then (start time, ramp, level) edges."""
    points = [(0.0, level * vdd)]
    for start, length, target in sorted(edges):
        if start < points[-1][0]:
            raise CharacteriseError(f"overlapping edges at {start:.4g} ns")
        points.append((start, level * vdd))
        points.append((start + length, target * vdd))
        level = target
    return points


def pulse(start, width, length, high, vdd):
    """Points of a pulse whose 50% points lie width apart and that reaches the rail."""
    if width < length:
        raise CharacteriseError(f"pulse width {width:.4g} ns is shorter than its {length:.4g} ns ramps and would not reach the rail")
    end = start + width + length
    return [(0.0, 0.0), (start, 0.0), (start + length, high * vdd), (start + width, high * vdd), (end, 0.0)]


@dataclass
class Point:
    label: str
    sources: dict
    stop: float
    step: float
    load: float = 0.0


class Job:
    """One ngspice process: every point of a grid run in turn, or a search whose points are decided
    one at a time in a process kept open in pipe mode."""

    def __init__(self, cell, where, folder):
        self.cell = cell
        self.where = where
        self.folder = Path(folder)
        self.runs = 0
        self.session = None
        self.probes = []

    def netlist(self):
        """The cell with its supplies, load and one source for each input, which every point alters."""
        nodes = " ".join(self.cell.node(port) for port in self.cell.ports)
        lines = [f"* {self.cell.name} at {self.where.name}", spice.header(self.where).rstrip()]
        lines += [f".include {self.cell.netlist}", f"xdut {nodes} {self.cell.name}"]
        lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cload {self.cell.node(self.cell.output)} 0 1f"]
        lines += [f"v{self.cell.node(pin)} {self.cell.node(pin)} 0 pwl(0 0 1n 0)" for pin in self.cell.inputs]
        return lines

    def commands(self, point, index, probes):
        """Control lines that run one point: its sources and load are altered in place, because a
        reset would read the whole circuit and its models again."""
        lines = [f"alter cload c = {max(point.load, 1e-18) * 1e-12:.9g}"]
        for pin, levels in point.sources.items():
            values = " ".join(f"{when * 1e-9:.9g} {level:.9g}" for when, level in levels)
            lines.append(f"alter @v{self.cell.node(pin)}[pwl] = [ {values} ]")
        lines.append(f"tran {point.step * 1e-9:.4g} {point.stop * 1e-9:.6g} 0 {point.step * 1e-9:.4g}")
        lines.append(f"wrdata point{index}.txt " + " ".join(probes))
        return lines

    def deck(self, points, probes):
        lines = self.netlist() + [".control", "set wr_singlescale", "set wr_vecnames"]
        for index, point in enumerate(points):
            lines += self.commands(point, index, probes)
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, points, probes, round_name="grid"):
        folder = self.folder / round_name
        try:
            spice.run(self.deck(points, probes), folder)
            self.runs += len(points)
            return [spice.waveforms(folder / f"point{index}.txt") for index in range(len(points))]
        except SpiceError as error:
            raise CharacteriseError(f"{self.cell.name} at {self.where.name}: {error}") from error

    # searches

    def open(self, probes):
        self.probes = probes
        try:
            self.session = spice.Session("\n".join(self.netlist() + [".end"]) + "\n", self.folder)
            self.session.command(["set wr_singlescale", "set wr_vecnames"])
        except SpiceError as error:
            raise CharacteriseError(f"{self.cell.name} at {self.where.name}: {error}") from error
        return self

    def trial(self, point):
        """Waveforms of one point, run in the open session."""
        try:
            self.session.command(self.commands(point, self.runs, self.probes))
            wave = spice.waveforms(self.folder / f"point{self.runs}.txt")
            (self.folder / f"point{self.runs}.txt").unlink()
        except SpiceError as error:
            raise CharacteriseError(f"{self.cell.name} at {self.where.name}, {point.label}: {error}") from error
        self.runs += 1
        return wave

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self.session:
            self.session.close()


def probes_for(cell, pins):
    names = [f"v({cell.node(pin)})" for pin in pins + [cell.output]]
    names += [f"i(v{cell.node(pin)})" for pin in pins]
    names += ["i(vvdd)"] + [f"v(xdut.{node})" for node in cell.storage]
    return names


def fail(cell, where, label, error):
    raise CharacteriseError(f"{cell.name} at {where.name}, {label}: {error}") from error


# delay, slew, energy and input charge of one arc

@dataclass
class Edge:
    related_rising: bool
    output_rising: bool
    start: float
    stop: float


def arc_point(cell, where, waves, edges, related, load):
    """{rise, fall}: delay, transition and energy of each edge, and the related pin's charge."""
    vdd = where.vdd
    time = waves["time"] * 1e9
    source = waves[f"v({cell.node(related)})"]
    target = waves[f"v({cell.node(cell.output)})"]
    supply = -waves["i(vvdd)"]
    driver = -waves[f"i(v{cell.node(related)})"]
    results = {}
    for edge in edges:
        side = "rise" if edge.output_rising else "fall"
        settled = measure.value_at(time, target, edge.stop - 0.001)
        if abs(settled - (vdd if edge.output_rising else 0.0)) > 0.02 * vdd:
            raise MeasureError(f"output {side} not settled by {edge.stop:.4g} ns ({settled:.4g} V)")
        found = {
            "delay": measure.delay(time, source, target, vdd, edge.related_rising, edge.output_rising, edge.start, edge.stop),
            "transition": measure.transition(time, target, vdd, edge.output_rising, edge.start, edge.stop),
        }
        quiet = measure.value_at(time, supply, edge.stop - 0.001)
        energy = vdd * (measure.integral(time, supply, edge.start, edge.stop) - quiet * (edge.stop - edge.start)) * 1e-9
        if edge.output_rising:
            energy -= load * 1e-12 * vdd**2
        found["energy"] = energy * 1e12
        charge = measure.integral(time, driver, edge.start, edge.stop) * 1e-9
        found["capacitance"] = abs(charge) / vdd * 1e12
        results[side] = found
    return results


def celement_arc(cell, where, related):
    """Related pin rises with the other input high, then falls with it low."""
    side = next(pin for pin in cell.inputs if pin != related)
    fast = ramp(FAST_SLEW)

    def build(length, settle):
        rise_at = 0.3
        side_fall = rise_at + length + settle
        fall_at = side_fall + 0.2
        stop = fall_at + length + settle
        sources = {
            side: pwl(0, [(0.1, fast, 1), (side_fall, fast, 0)], where.vdd),
            related: pwl(0, [(rise_at, length, 1), (fall_at, length, 0)], where.vdd),
        }
        return sources, [Edge(True, True, rise_at, side_fall), Edge(False, False, fall_at, stop)], stop

    return build


def latch_data_arc(cell, where):
    """D rises and falls while GATE holds the latch transparent."""

    def build(length, settle):
        rise_at = 0.3
        fall_at = rise_at + length + settle
        stop = fall_at + length + settle
        sources = {
            cell.enable: pwl(1, [], where.vdd),
            cell.data: pwl(0, [(rise_at, length, 1), (fall_at, length, 0)], where.vdd),
        }
        return sources, [Edge(True, True, rise_at, fall_at), Edge(False, False, fall_at, stop)], stop

    return build


def latch_enable_arc(cell, where):
    """GATE opens onto D = 1 with Q at 0, then onto D = 0 with Q at 1."""
    fast = ramp(FAST_SLEW)

    # the quiet time before each opening edge runs at the arc's small step, so it is kept short:
    # D moves 0.25 ns ahead of the first and 0.5 ns ahead of the second, which moved GATE to Q
    # of ki_dicelat_1 by under 0.2 ps at typ, where 0.25 ns ahead of the second moved one entry 7 ps
    def build(length, settle):
        first = 0.6
        close = first + length + settle
        second = close + 0.7
        stop = second + length + settle
        sources = {
            cell.enable: pwl(1, [(0.1, fast, 0), (first, length, 1), (close, fast, 0), (second, length, 1)], where.vdd),
            cell.data: pwl(0, [(0.35, fast, 1), (close + 0.2, fast, 0)], where.vdd),
        }
        return sources, [Edge(True, True, first, close), Edge(True, False, second, stop)], stop

    return build


def arc_points(where, related, build, slews, loads, unloaded):
    points, edges = [], []
    for slew in slews:
        for load in loads:
            sources, point_edges, stop = build(ramp(slew), settle_time(load, where, unloaded))
            points.append(Point(f"{related} slew {slew} load {load}", sources, stop, edge_step(slew, load), load))
            edges.append(point_edges)
    return points, edges


def arc_job(cell, where, folder, related, slews=SLEWS, loads=LOADS):
    job = Job(cell, where, folder)
    if cell.kind == "celement":
        build = celement_arc(cell, where, related)
    elif related == cell.data:
        build = latch_data_arc(cell, where)
    else:
        build = latch_enable_arc(cell, where)
    points, edges = arc_points(where, related, build, slews, loads, cell.settle)
    waves = job.simulate(points, probes_for(cell, cell.inputs))
    tables = {side: {name: [[0.0] * len(loads) for _ in slews] for name in ("delay", "transition", "energy")} for side in ("rise", "fall")}
    capacitance = {}
    for index, (point, wave, point_edges) in enumerate(zip(points, waves, edges)):
        i, j = divmod(index, len(loads))
        try:
            found = arc_point(cell, where, wave, point_edges, related, point.load)
        except MeasureError as error:
            fail(cell, where, point.label, error)
        for side in ("rise", "fall"):
            for name in ("delay", "transition", "energy"):
                tables[side][name][i][j] = found[side][name]
        if (i, j) == CAPACITANCE_POINT or len(points) == 1:
            capacitance = {side: found[side]["capacitance"] for side in ("rise", "fall")}
    return {"related": related, "tables": tables, "capacitance": capacitance, "runs": job.runs}


# leakage at the DC operating point of every stable state

def states(cell):
    """(when, first input levels, last input levels, stored bit) for every stable state."""
    found = []
    if cell.kind == "celement":
        first_pin, second_pin = cell.inputs
        for a in (0, 1):
            for b in (0, 1):
                held = [a] if a == b else [0, 1]
                for bit in held:
                    when = "&".join(
                        f"{'' if level else '!'}{pin}" for pin, level in ((first_pin, a), (second_pin, b), (cell.output, bit))
                    )
                    found.append((when, {first_pin: bit, second_pin: bit}, {first_pin: a, second_pin: b}, bit))
    else:
        for d in (0, 1):
            for gate in (0, 1):
                for bit in ([d] if gate else [0, 1]):
                    when = "&".join(
                        f"{'' if level else '!'}{pin}" for pin, level in ((cell.data, d), (cell.enable, gate), (cell.output, bit))
                    )
                    first = {cell.data: bit, cell.enable: 1}
                    found.append((when, first, {cell.data: d, cell.enable: gate}, bit))
    return found


def leakage_deck(cell, where, entries, transient, nodesets=None, stop=12.0, step=0.1, header=None):
    """One copy of the cell for each state, each with its own supply and input sources."""
    header = header or spice.header(where)
    lines = [f"* {cell.name} leakage at {where.name}", header.rstrip(), f".include {cell.netlist}"]
    fast = ramp(FAST_SLEW)
    probes, prints = [], []
    for copy, (when, first, last, bit) in enumerate(entries):
        suffix = f"_{copy}"
        nodes = " ".join(cell.node(port, suffix) for port in cell.ports)
        lines += [f"x{copy} {nodes} {cell.name}", f"vvdd{suffix} vdd{suffix} 0 {{vdd}}", f"vvss{suffix} vss{suffix} 0 0"]
        # inputs change one at a time, the enable first, to write the state
        order = sorted(cell.inputs, key=lambda pin: pin != cell.enable)
        for pin in cell.inputs:
            node = cell.node(pin, suffix)
            if transient:
                start = 1.0 + order.index(pin)
                points = pwl(first[pin], [(start, fast, last[pin])] if first[pin] != last[pin] else [], where.vdd)
                terms = " ".join(f"{t * 1e-9:.6g} {v:.6g}" for t, v in points)
                lines.append(f"v{node} {node} 0 pwl({terms})")
            else:
                lines.append(f"v{node} {node} 0 {last[pin] * where.vdd:.6g}")
        watched = [cell.output] + list(cell.storage)
        for net in watched:
            node = cell.node(net, suffix) if net == cell.output else f"x{copy}.{net}"
            prints.append((f"s{copy}_level_{net.lower()}", f"v({node})"))
        for source in [f"vvdd{suffix}"] + [f"v{cell.node(pin, suffix)}" for pin in cell.inputs]:
            prints.append((f"s{copy}_current_{source}", f"i({source})"))
            probes.append(f"i({source})")
        probes += [f"v(x{copy}.{net})" for net in cell.nets]
        probes += [f"v({cell.node(cell.output, suffix)})"]
    if nodesets:
        lines.append(".nodeset " + " ".join(f"v({node})={level:.9g}" for node, level in nodesets.items()))
    lines += [".control"]
    if transient:
        # gear integration, because the trapezoidal rule rings at the long steps of a quiet transient
        lines += ["set wr_singlescale", "set wr_vecnames", "option method=gear"]
        lines += [f"tran 1p {stop:g}n 0 {step:g}n", "wrdata states.txt " + " ".join(probes)]
    else:
        lines += ["op"] + [f"let {name} = {expression}" for name, expression in prints]
        lines += ["print " + " ".join(name for name, _ in prints)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", prints


def leakage_job(cell, where, folder):
    entries = states(cell)
    folder = Path(folder)
    try:
        waves = leakage_transient(cell, where, entries, folder / "write", 12.0, 0.1)
        nodesets = {}
        for name, values in waves.items():
            if name.startswith("v(x") or re.fullmatch(r"v\(\w+_\d+\)", name):
                nodesets[name[2:-1]] = float(values[-1])
        deck, _ = leakage_deck(cell, where, entries, transient=False, nodesets=nodesets)
        values = spice.printed(spice.run(deck, folder / "op"))
    except SpiceError as error:
        raise CharacteriseError(f"{cell.name} at {where.name}, leakage: {error}") from error
    return {"leakage": leakage_power(cell, where, entries, values), "runs": 2}


def leakage_power(cell, where, entries, values):
    """Power drawn from every source of each copy, after checking that the copy held its state."""
    found = []
    for copy, (when, first, last, bit) in enumerate(entries):
        try:
            levels = {net: values[f"s{copy}_level_{net.lower()}"] for net in [cell.output] + list(cell.storage)}
        except KeyError as error:
            raise CharacteriseError(f"{cell.name} at {where.name}, state {when}: no operating point for {error}") from error
        wrong = measure.settled(levels, stored_levels(cell, bit), where.vdd)
        if wrong:
            raise CharacteriseError(
                f"{cell.name} at {where.name}, state {when}: {', '.join(wrong)} left the stored value at the operating point"
            )
        power = 0.0
        for source, level in [(f"vvdd_{copy}", 1)] + [(f"v{cell.node(pin, '_' + str(copy))}", last[pin]) for pin in cell.inputs]:
            key = f"s{copy}_current_{source}"
            if key not in values:
                raise CharacteriseError(f"{cell.name} at {where.name}, state {when}: no current for {source}")
            power -= level * where.vdd * values[key]
        found.append({"when": when, "power": power * 1e12})
    return found


def leakage_transient(cell, where, entries, folder, stop, step):
    """Waveforms of the copies of leakage_deck written and held for `stop` ns."""
    deck, _ = leakage_deck(cell, where, entries, transient=True, stop=stop, step=step)
    spice.run(deck, folder)
    return spice.waveforms(Path(folder) / "states.txt")


# setup, hold and pulse width of latches

def pushout_pin(cell):
    """The pin whose edge starts the delay that setup must not push out.

    A latch's Q follows D, so its push-out is taken on D to Q. A clocked cell's Q minus D is the
    separation plus the clock delay, so its push-out would be taken on the clock to Q instead.
    """
    return cell.data if cell.kind == "latch" else cell.enable


def pushout_delay(cell, where, wave, rising):
    """(delay to Q's crossing, time of the crossing that starts it), both at 50% of VDD."""
    time = wave["time"] * 1e9
    level = measure.DELAY_LEVEL * where.vdd
    start = measure.crossing(time, wave[f"v({cell.node(pushout_pin(cell))})"], level, rising)
    end = measure.crossing(time, wave[f"v({cell.node(cell.output)})"], level, rising, start)
    return end - start, start


def final_levels(cell, wave):
    levels = {cell.output: float(wave[f"v({cell.node(cell.output)})"][-1])}
    for node in cell.storage:
        levels[node] = float(wave[f"v(xdut.{node})"][-1])
    return levels


def passes(cell, where, wave, bit):
    return not measure.settled(final_levels(cell, wave), stored_levels(cell, bit), where.vdd)


def settling(cell, where, wave, bit, after, before):
    """Time from `after` until Q and every storage node stay within 10% of VDD of the stored bit's rails."""
    time = wave["time"] * 1e9
    inside = (time >= after) & (time <= before)
    if not inside.any():
        raise MeasureError(f"no samples between {after:.4g} and {before:.4g} ns")
    latest = after
    for node, level in stored_levels(cell, bit).items():
        name = f"v({cell.node(node)})" if node == cell.output else f"v(xdut.{node})"
        away = np.abs(wave[name] - level * where.vdd) > measure.SETTLED_SHARE * where.vdd
        late = np.nonzero(away & inside)[0]
        if late.size:
            if late[-1] + 1 >= time.size or time[late[-1] + 1] > before:
                raise MeasureError(f"{node} is not settled by {before:.4g} ns")
            latest = max(latest, time[late[-1] + 1])
    return latest - after


def trial_step(*lengths):
    """Largest step of a constraint or width trial: a tenth of its faster edge, from 20 to 50 ps."""
    return min(SLOW_STEP, max(CONSTRAINT_STEP, min(lengths) / 10))


def window_for(settled):
    """Quiet time after the last edge of a trial: a few times the slowest settling, never under 2 ns."""
    return max(MIN_WINDOW, WINDOW_FACTOR * settled)


def reference_point(cell, where, rising, data_slew):
    """D changes while GATE is high and GATE falls long after, for the undisturbed delay and settling."""
    old = 0 if rising else 1
    data_length, fast = ramp(data_slew), ramp(FAST_SLEW)
    close = LEAD + data_length + REFERENCE_AHEAD
    sources = {
        cell.enable: pwl(1, [(close, fast, 0)], where.vdd),
        cell.data: pwl(old, [(LEAD, data_length, 1 - old)], where.vdd),
    }
    label = f"reference {'rise' if rising else 'fall'} data slew {data_slew}"
    return Point(label, sources, close + fast + MIN_WINDOW, CONSTRAINT_STEP), close


def reference(cell, where, job, rising, data_slew):
    """(D to Q delay, settling after D) with D far ahead of the closing edge."""
    point, close = reference_point(cell, where, rising, data_slew)
    wave = job.trial(point)
    bit = 1 if rising else 0
    if not passes(cell, where, wave, bit):
        raise CharacteriseError(f"{cell.name} at {where.name}, {point.label}: the latch did not store D")
    delay, start = pushout_delay(cell, where, wave, rising)
    return delay, settling(cell, where, wave, bit, start, close)


def constraint_point(cell, where, rising, data_slew, enable_slew, separation, window):
    """D's edge placed `separation` ns after the middle of GATE's closing edge, from the transparent DC point."""
    old = 0 if rising else 1
    data_length, enable_length = ramp(data_slew), ramp(enable_slew)
    offset = LEAD - min(separation - data_length / 2, -enable_length / 2)
    enable_middle, data_middle = offset, offset + separation
    sources = {
        cell.enable: pwl(1, [(enable_middle - enable_length / 2, enable_length, 0)], where.vdd),
        cell.data: pwl(old, [(data_middle - data_length / 2, data_length, 1 - old)], where.vdd),
    }
    stop = max(data_middle + data_length / 2, enable_middle + enable_length / 2) + window
    label = f"{'rise' if rising else 'fall'} data slew {data_slew} enable slew {enable_slew} at {separation:.4g}"
    return Point(label, sources, stop, trial_step(data_length, enable_length))


def classify(cell, where, wave, rising, delay):
    """CAPTURED, KEPT or MIXED from the final levels, with a capture pushed out more than 20% counted as
    MIXED, and a keep in which Q moved by half its swing or more on the way counted as MIXED too."""
    new = 1 if rising else 0
    levels = final_levels(cell, wave)
    if not measure.settled(levels, stored_levels(cell, new), where.vdd):
        return CAPTURED if pushout_delay(cell, where, wave, rising)[0] <= PUSHOUT * delay else MIXED
    if not measure.settled(levels, stored_levels(cell, 1 - new), where.vdd):
        # a glitch on Q reaches whatever Q drives, so it is no keep even when the latch recovers
        q = np.asarray(wave[f"v({cell.node(cell.output)})"])
        if np.max(np.abs(q - (1 - new) * where.vdd)) >= where.vdd / 2:
            return MIXED
        return KEPT
    return MIXED


def boundaries(trial, low, high, steps, tries=BRACKET_TRIES):
    """(latest separation that captures, earliest that keeps), each to (high - low) / 2**steps.

    trial(x) runs once and returns CAPTURED, MIXED or KEPT. Captures come before keeps, so a
    run serves both boundaries until one lands between them. The bracket is moved out by its
    own width up to `tries` times where an end does not hold.
    """
    resolution = (high - low) / 2**steps
    width = high - low
    for _ in range(tries + 1):
        if trial(low) == CAPTURED:
            break
        low -= width
    else:
        raise CharacteriseError(f"no capture found down to {low + width:.4g} ns")
    for _ in range(tries + 1):
        if trial(high) == KEPT:
            break
        high += width
    else:
        raise CharacteriseError(f"D not kept out up to {high - width:.4g} ns")
    capture, keep = [low, high], [low, high]
    for _ in range(4 * steps + 8):
        wide = [bracket for bracket in (capture, keep) if bracket[1] - bracket[0] > resolution]
        if not wide:
            return capture[0], keep[1]
        bracket = max(wide, key=lambda bracket: bracket[1] - bracket[0])
        middle = (bracket[0] + bracket[1]) / 2
        # a run inside either bracket lies after every capture and before every keep found so far
        found = trial(middle)
        if found == CAPTURED:
            capture[0] = middle
            keep[0] = max(keep[0], middle)
        elif found == KEPT:
            keep[1] = middle
            capture[1] = min(capture[1], middle)
        else:
            capture[1] = min(capture[1], middle)
            keep[0] = max(keep[0], middle)
    raise CharacteriseError("the boundaries did not close within the step count")


def constraint_job(cell, where, folder, rising, slews=CONSTRAINT_SLEWS):
    """Setup and hold of one D edge at every point of the slew grid, in one ngspice session."""
    setup = [[0.0] * len(slews) for _ in slews]
    hold = [[0.0] * len(slews) for _ in slews]
    side = "rise" if rising else "fall"
    with Job(cell, where, folder).open(probes_for(cell, cell.inputs)) as job:
        try:
            references = {slew: reference(cell, where, job, rising, slew) for slew in sorted({FAST_SLEW, *slews})}
        except MeasureError as error:
            fail(cell, where, f"{side} reference", error)
        # settling is taken from D's fastest edge, since a slow ramp adds its own length
        window = window_for(references[FAST_SLEW][1])
        previous = None
        for i, data_slew in enumerate(slews):
            delay = references[data_slew][0]
            for j, enable_slew in enumerate(slews):

                def trial(separation):
                    point = constraint_point(cell, where, rising, data_slew, enable_slew, separation, window)
                    return classify(cell, where, job.trial(point), rising, delay)

                if previous is None:
                    low, high, steps = *FIRST_BRACKET, FIRST_STEPS
                else:
                    (capture, keep), (di, dj) = previous
                    half = 0.1 + 0.25 * (abs(slews[i] - slews[di]) + abs(slews[j] - slews[dj]))
                    low, high, steps = min(capture, keep) - half, max(capture, keep) + half, CONSTRAINT_STEPS
                try:
                    capture, keep = boundaries(trial, low, high, steps)
                except (CharacteriseError, MeasureError) as error:
                    fail(cell, where, f"setup and hold {side} at data slew {data_slew}, enable slew {enable_slew}", error)
                setup[i][j], hold[i][j] = -capture, keep
                previous = ((capture, keep), (i, j))
            previous = ((-setup[i][0], hold[i][0]), (i, 0))
        runs = job.runs
    return {
        "side": side,
        "setup": setup,
        "hold": hold,
        "window": window,
        "reference": {str(slew): references[slew][0] for slew in slews},
        "settling": references[FAST_SLEW][1],
        "runs": runs,
    }


def width_point(cell, where, bit, enable_slew, width, window):
    fast = ramp(FAST_SLEW)
    length = ramp(enable_slew)
    start = WIDTH_START
    enable = [(0.0, where.vdd), (LEAD, where.vdd), (LEAD + fast, 0.0)] + pulse(start, width, length, 1, where.vdd)[1:]
    sources = {cell.enable: enable, cell.data: pwl(1 - bit, [(LEAD + fast + 0.1, fast, bit)], where.vdd)}
    stop = start + width + length + window
    return Point(f"width {bit} enable slew {enable_slew} at {width:.4g}", sources, stop, trial_step(length))


def upward(trial, floor, steps, tries=BRACKET_TRIES):
    """Least width from `floor` up at which trial passes, as the passing end of the last bracket.

    The floor is tried first and is the result when it passes; the search never goes below it.
    """
    if trial(floor):
        return floor
    span = max(floor, WIDTH_SPAN)
    for _ in range(tries + 1):
        if trial(floor + span):
            break
        span *= 2
    else:
        raise CharacteriseError(f"no pass up to {floor + span / 2:.4g} ns")
    return measure.least_passing(trial, floor, floor + span, steps)


def widest(found):
    """The pulse width that writes every stored value: the largest of {bit: width}."""
    if not found:
        raise CharacteriseError("no pulse width found")
    return max(found.values())


def width_job(cell, where, folder, slews=WIDTH_SLEWS):
    """Least GATE pulse on each slew that writes both values, with pulses that always reach the rail."""
    widths = []
    with Job(cell, where, folder).open(probes_for(cell, cell.inputs)) as job:
        try:
            settled = max(reference(cell, where, job, rising, FAST_SLEW)[1] for rising in (True, False))
        except MeasureError as error:
            fail(cell, where, "width reference", error)
        window = window_for(settled)
        for enable_slew in slews:
            found = {}
            for bit in (1, 0):

                def trial(width):
                    return passes(cell, where, job.trial(width_point(cell, where, bit, enable_slew, width, window)), bit)

                try:
                    found[bit] = upward(trial, ramp(enable_slew), WIDTH_STEPS)
                except (CharacteriseError, MeasureError) as error:
                    fail(cell, where, f"pulse width storing {bit} at enable slew {enable_slew}", error)
            widths.append(widest(found))
        runs = job.runs
    return {"width": widths, "window": window, "settling": settled, "runs": runs}


# agreement with the kit's own tables for sg13g2_dlhq_1

KIT_RATIO = (0.7, 1.4)
KIT_CONSTRAINT_MARGIN = 0.020


def agrees_with_kit(ours, kit, constraint=False):
    """A ratio within 0.7 to 1.4 or, for setup and hold, a difference of at most 20 ps."""
    low, high = KIT_RATIO
    if kit != 0 and low <= ours / kit <= high:
        return True
    return constraint and abs(ours - kit) <= KIT_CONSTRAINT_MARGIN


# one cell at one corner

def jobs(cell, where, folder):
    folder = Path(folder) / cell.name / where.name
    found = [(f"arc {pin}", lambda pin=pin: arc_job(cell, where, folder / f"arc_{pin}", pin)) for pin in cell.inputs]
    found.append(("leakage", lambda: leakage_job(cell, where, folder / "leakage")))
    if cell.kind == "latch":
        for rising in (True, False):
            name = f"constraint_{'rise' if rising else 'fall'}"
            found.append((name, lambda rising=rising, name=name: constraint_job(cell, where, folder / name, rising)))
        found.append(("width", lambda: width_job(cell, where, folder / "width")))
    return found


def arc_entry(cell, result):
    related = result["related"]
    tables = result["tables"]
    if cell.kind == "celement":
        other = next(pin for pin in cell.inputs if pin != related)
        kind, sense, whens = "combinational", "positive_unate", (other, f"!{other}")
    elif related == cell.data:
        kind, sense, whens = "combinational", "positive_unate", (None, None)
    else:
        kind, sense, whens = "rising_edge", "non_unate", (None, None)
    entry = {"related": related, "timing_type": kind, "timing_sense": sense}
    for side, when in zip(("rise", "fall"), whens):
        entry[side] = {"when": when, **tables[side]}
    return entry


def record(cell, where, results):
    arcs = [result for result in results if "tables" in result]
    found = {
        "cell": cell.name,
        "corner": {"name": where.name, "process": where.process, "vdd": where.vdd, "temp": where.temp},
        "area_um2": cell.area,
        "kind": cell.kind,
        "inputs": cell.inputs,
        "output": cell.output,
        "pins": {},
        "delay_index": {"slew": list(SLEWS), "load": list(LOADS)},
        "arcs": [arc_entry(cell, result) for result in sorted(arcs, key=lambda result: cell.inputs.index(result["related"]))],
        "leakage": next(result["leakage"] for result in results if "leakage" in result),
    }
    for result in arcs:
        found["pins"][result["related"]] = {
            "rise_capacitance": result["capacitance"]["rise"],
            "fall_capacitance": result["capacitance"]["fall"],
        }
    if cell.kind == "latch":
        found["latch"] = {"data": cell.data, "enable": cell.enable}
        found["constraint_index"] = list(CONSTRAINT_SLEWS)
        constraints = {
            kind: {"pin": cell.data, "related": cell.enable, "timing_type": f"{kind}_falling"} for kind in ("setup", "hold")
        }
        for result in results:
            if "setup" in result:
                for kind in ("setup", "hold"):
                    constraints[kind][result["side"]] = result[kind]
        found["constraints"] = [constraints["setup"], constraints["hold"]]
        width = next(result["width"] for result in results if "width" in result)
        found["pulse_width"] = {"pin": cell.enable, "index": list(WIDTH_SLEWS), "high": width}
    return found


def characterise(cells, corners, folder, workers=None):
    """{(cell, corner): record}, with every job of every cell and corner spread over the workers."""
    tasks = []
    for cell in cells:
        for where in corners:
            for name, call in jobs(cell, where, folder):
                tasks.append((cell, where, name, call))

    def timed(task):
        begin = time.monotonic()
        result = task[3]()
        return result, time.monotonic() - begin

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        outcomes = list(pool.map(timed, tasks))
    records, usage = {}, {}
    for (cell, where, name, _), (result, seconds) in zip(tasks, outcomes):
        records.setdefault((cell.name, where.name), (cell, where, []))[2].append(result)
        found = usage.setdefault((cell.name, where.name), {"runs": 0, "seconds": 0.0, "jobs": {}, "settling": 0.0})
        found["runs"] += result["runs"]
        found["seconds"] += seconds
        found["jobs"][name] = seconds
        found["settling"] = max(found["settling"], result.get("settling", 0.0))
    built = {key: record(cell, where, results) for key, (cell, where, results) in records.items()}
    return built, usage


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--output", default="build/char")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--runs", default="build/char/runs")
    parser.add_argument("--descriptions", default="cells", help="folder of NAME/NAME.toml, or of NAME.toml")
    parser.add_argument("--no-area", action="store_true", help="for a kit cell, which has no LEF of ours")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        where = [spice.corner(name) for name in arguments.corner]
        cells = []
        for name in arguments.cells:
            description = description_path(arguments.descriptions, name)
            lef = None if arguments.no_area else Path(arguments.lef) / f"{name}.lef"
            cells.append(load_cell(description, Path(arguments.extracted) / f"{name}.spice", lef))
        records, usage = characterise(cells, where, arguments.runs)
    except (CellError, CharacteriseError, SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for (cell, corner), found in sorted(records.items()):
        path = Path(arguments.output) / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(found, indent=1) + "\n")
        found = usage[(cell, corner)]
        jobs = ", ".join(f"{name} {seconds:.1f} s" for name, seconds in found["jobs"].items())
        print(f"characterised {cell} at {corner}: {found['runs']} runs, {found['seconds']:.1f} s of ngspice jobs ({jobs})")
        if found["settling"]:
            print(f"  slowest storage node settled {found['settling']:.3f} ns after D, window {window_for(found['settling']):.2f} ns")
    print(f"characterisation took {time.monotonic() - started:.1f} s on {os.cpu_count()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
