"""Charge strikes on the storage and control nodes of a cell in hold, as a signoff bench."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kilt import characterise, measure, spice, switchlevel
from kilt.cell import CellError, description_path, load_cell, read_description
from kilt.characterise import CharacteriseError
from kilt.settled import corner_from_environment
from kilt.spice import SpiceError

# time constants of the double-exponential current, in seconds
RISE = 5e-12
FALL = 50e-12

# charges in fC
LARGEST = 100.0
QCRIT_STEPS = 12
UPSET_STEPS = 8

# times in ns from the start of a run at the settled hold state
STRIKE_AT = 0.1
WATCH = 0.5
JUDGE = 5.0
WATCH_STEP = 0.01
JUDGE_STEP = 0.05


class StrikeError(Exception):
    pass


def amplitude(charge_fc):
    """Peak of the rising exponential that carries charge_fc: the integral is amplitude (FALL - RISE)."""
    return charge_fc * 1e-15 / (FALL - RISE)


def peak_current(charge_fc):
    when = np.log(FALL / RISE) * RISE * FALL / (FALL - RISE)
    return amplitude(charge_fc) * (np.exp(-when / FALL) - np.exp(-when / RISE))


def source_lines(name, node, high, charge_fc, at):
    """A strike on `node` through a meter: out of a node at 1 (its n-type drains), into a node at 0
    (its p-type drains). With both delays equal and I1 = 0, ngspice's EXP source gives
    I2 (exp(-t/tf) - exp(-t/tr))."""
    meter = f"vmeter_{name} {node} strike_{name} 0" if high else f"vmeter_{name} strike_{name} {node} 0"
    source = f"istrike_{name} strike_{name} vss" if high else f"istrike_{name} vdd strike_{name}"
    return [meter, f"{source} exp(0 {amplitude(charge_fc):.6g} {at}n {RISE:g} {at}n {FALL:g})"]


def alter_line(name, charge_fc, at):
    return f"alter @istrike_{name}[exp] = [ 0 {amplitude(charge_fc):.6g} {at}n {RISE:g} {at}n {FALL:g} ]"


def pacing(at):
    """A silent source whose corners put time points across the strike.

    ngspice does not limit its step on a source's waveform, so without breakpoints the steps
    grow across the 5 ps rise and the injected charge is 3% off at a 20 ps largest step.
    """
    times = [at] + [at + 0.0005 * 1.6**k for k in range(16)]
    terms = " ".join(f"{time:.6g}n 0" for time in [0.0] + times)
    return [f"vpace pace 0 pwl({terms})", "rpace pace 0 1meg"]


# verdicts on one run

@dataclass
class Outcome:
    crossed: bool
    q_glitch: float
    held: bool
    data_upset: bool
    charge: float = None
    final: dict = field(default_factory=dict)


def judge(wave, struck, output, storage, at, vdd):
    """What one strike did: whether the struck node crossed VDD/2, how long Q spent past VDD/2, whether
    Q never crossed and every storage node ended within 10% of VDD of its settled voltage (held), and
    whether Q or a storage node ended on the other side of VDD/2 (a data upset).

    The settled voltages are those at the start of the run, the DC point of the hold state."""
    time = np.asarray(wave["time"]) * 1e9
    if len(time) < 2:
        raise StrikeError("a strike run with no time points")
    after = time >= at

    def trace(net):
        key = f"v({net})"
        if key not in wave:
            raise StrikeError(f"no waveform of {net}")
        return np.asarray(wave[key])

    def wrong_side(values, settled):
        return (values > vdd / 2) != (settled > vdd / 2)

    node = trace(struck)
    crossed = bool(np.any(wrong_side(node[after], node[0])))
    q = trace(output)
    past = wrong_side(q, q[0])[:-1] & after[:-1]
    q_glitch = float(np.sum(np.diff(time)[past]))
    final, upset, away = {}, False, False
    for net in [output, *storage]:
        values = trace(net)
        final[net] = float(values[-1])
        away |= abs(values[-1] - values[0]) > measure.SETTLED_SHARE * vdd
        upset |= bool(wrong_side(values[-1], values[0]))
    charge = None
    if "i(vmeter_node)" in wave:
        charge = measure.integral(time, wave["i(vmeter_node)"], time[0], time[-1]) * 1e-9 * 1e15
    return Outcome(crossed, q_glitch, q_glitch == 0 and not away, upset, charge, final)


def least(values, nothing):
    """The least of the values that are set, or `nothing` where none is."""
    found = [value for value in values if value is not None]
    return min(found) if found else nothing


class Striker:
    """One ngspice process in pipe mode on a deck with a strike source named `node`, which every
    strike alters in place; called with a charge in fC, it returns the Outcome of one run."""

    def __init__(self, deck, folder, struck, output, storage, vdd):
        self.folder = Path(folder)
        self.struck, self.output, self.storage, self.vdd = struck, output, list(storage), vdd
        self.probes = list(dict.fromkeys([struck, output, *storage]))
        self.session = spice.Session(deck, self.folder)
        self.session.command(["set wr_singlescale", "set wr_vecnames"])
        self.runs = 0

    def __call__(self, charge, length=JUDGE, step=JUDGE_STEP):
        self.runs += 1
        self.session.command([
            alter_line("node", charge, STRIKE_AT),
            f"tran {step * 1e-9:.4g} {(STRIKE_AT + length) * 1e-9:.6g} 0 {step * 1e-9:.4g}",
            "wrdata run.txt " + " ".join(f"v({net})" for net in self.probes) + " i(vmeter_node)",
        ])
        wave = spice.waveforms(self.folder / "run.txt")
        return judge(wave, self.struck, self.output, self.storage, STRIKE_AT, self.vdd)

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


@dataclass
class Searched:
    crossed: bool
    qcrit: float = None
    upset: float = None
    outcomes: dict = field(default_factory=dict)


def search(strike):
    """Every strike of one node: 100 fC, which judges the cell and must move the node past VDD/2,
    then Qcrit by bisection on short runs, a judged strike at 2 Qcrit and, where 100 fC upsets the
    data, the least charge that does."""
    largest = strike(LARGEST)
    found = Searched(largest.crossed, outcomes={"largest": largest})
    if not largest.crossed:
        return found
    found.qcrit = measure.least_passing(lambda charge: strike(charge, WATCH, WATCH_STEP).crossed, 0.0, LARGEST, QCRIT_STEPS)
    found.outcomes["double"] = strike(min(2 * found.qcrit, LARGEST))
    if largest.data_upset:
        found.upset = measure.least_passing(lambda charge: strike(charge).data_upset, found.qcrit, LARGEST, UPSET_STEPS)
    return found


# one node in one hold state

@dataclass
class Case:
    node: str
    state: str
    stored: int
    high: bool
    kind: str
    crossed_at_largest: bool = False
    qcrit: float = None
    upset: float = None
    outcomes: dict = field(default_factory=dict)
    runs: int = 0
    seconds: float = 0.0


class Bench:
    """The strikes of one cell at one corner on one netlist."""

    def __init__(self, cell, description, where, header, folder):
        self.cell = cell
        self.where = where
        self.header = header
        self.folder = Path(folder)
        control = list(read_description(description).get("control", []))
        self.analysis = switchlevel.analyse(cell.netlist, description, cell.name)
        network = self.analysis.network
        self.storage = [network.name(net) for net in self.analysis.storage]
        self.control = [network.name(net) for net in self.analysis.control]
        listed = [node for node in cell.storage if node.lower() != cell.output.lower()]
        if len(self.storage) < len(listed) or len(self.control) < len(control):
            raise StrikeError(
                f"{cell.name}: the netlist has {len(self.storage)} storage and {len(self.control)} control nodes, "
                f"fewer than the {len(listed)} and {len(control)} that its description lists"
            )
        self.kinds = {}
        for device in switchlevel.read_netlist(cell.netlist, cell.name)[1]:
            for net in (device.drain, device.source):
                self.kinds.setdefault(net, set()).add(device.kind)
        self.ports = {port.lower(): cell.node(port) for port in cell.ports}
        self.skipped = []

    def probe(self, net):
        """The deck's name of a net of the cell: a port's own node, or the net inside xdut."""
        return self.ports.get(net, f"xdut.{net}")

    def states(self):
        """Hold states: a latch closed with D opposite the stored bit, a C-element with A and B apart."""
        found = []
        for entry in characterise.states(self.cell):
            when, _, last, bit = entry
            if self.cell.kind == "latch" and (last[self.cell.enable] or last[self.cell.data] == bit):
                continue
            if self.cell.kind == "celement" and len(set(last.values())) == 1:
                continue
            found.append(entry)
        return found

    def settle(self, entries):
        """Node voltages of each hold state at the end of the transient that writes it, inner nets under
        their own names and the output under its port's."""
        deck, _ = characterise.leakage_deck(self.cell, self.where, entries, transient=True, header=self.header)
        folder = self.folder / "write"
        spice.run(deck, folder)
        waves = spice.waveforms(folder / "states.txt")
        seeds = []
        for copy in range(len(entries)):
            prefix = f"v(x{copy}."
            seed = {name[len(prefix):-1]: float(values[-1]) for name, values in waves.items() if name.startswith(prefix)}
            output = f"v({self.cell.node(self.cell.output, f'_{copy}')})"
            if output not in waves:
                raise StrikeError(f"{self.cell.name}: the writing transient has no {output}")
            seed[self.cell.output.lower()] = float(waves[output][-1])
            seeds.append(seed)
        return seeds

    def cases(self):
        entries = self.states()
        seeds = self.settle(entries)
        found = []
        for (when, _, last, bit), seed in zip(entries, seeds):
            for node in self.storage + self.control:
                if node not in seed:
                    raise StrikeError(f"{self.cell.name}: the state {when} gave no voltage for {node}")
                high = seed[node] > self.where.vdd / 2
                kind = "n" if high else "p"
                case = Case(node, when, bit, high, kind)
                if kind in self.kinds.get(node, set()):
                    found.append((case, last, seed))
                else:
                    self.skipped.append(f"{node} in {when}: at {int(high)} with no {kind}-type drain, not struck")
        return found

    def deck(self, case, last, seed):
        cell = self.cell
        nodes = " ".join(cell.node(port) for port in cell.ports)
        lines = [f"* {cell.name} strike on {case.node} at {self.where.name}", self.header.rstrip()]
        lines += [f".include {cell.netlist}", f"xdut {nodes} {cell.name}"]
        lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cload {cell.node(cell.output)} 0 1f"]
        lines += [f"v{cell.node(pin)} {cell.node(pin)} 0 {last[pin] * self.where.vdd:.6g}" for pin in cell.inputs]
        lines += source_lines("node", self.probe(case.node), case.high, 0.0, STRIKE_AT)
        lines += pacing(STRIKE_AT)
        lines.append(".nodeset " + " ".join(f"v({self.probe(net)})={level:.9g}" for net, level in seed.items()))
        return "\n".join(lines + [".end"]) + "\n"

    def run(self, case, last, seed, index):
        storage = [self.probe(node) for node in self.storage]
        start = time.perf_counter()
        with Striker(self.deck(case, last, seed), self.folder / f"case{index}", self.probe(case.node),
                     self.cell.node(self.cell.output), storage, self.where.vdd) as strike:
            found = search(strike)
            case.runs = strike.runs
        case.seconds = time.perf_counter() - start
        case.crossed_at_largest, case.qcrit, case.upset, case.outcomes = found.crossed, found.qcrit, found.upset, found.outcomes
        return case

    def strike_all(self, workers):
        found = self.cases()
        with ThreadPoolExecutor(max(1, workers)) as pool:
            return list(pool.map(lambda item: self.run(*item[1], item[0]), enumerate(found)))


# figures

def figures(cases, nodes):
    """The printed figures of a bench from its cases."""
    missed = sorted({case.node for case in cases if not case.crossed_at_largest})
    singles = [outcome for case in cases for outcome in case.outcomes.values()]
    return {
        "nodes_struck": len(nodes),
        "no_crossing": len(missed),
        "least_qcrit_fc": least((case.qcrit for case in cases), 0.0),
        "least_upset_charge_fc": least((case.upset for case in cases), LARGEST),
        "single_upsets": sum(not outcome.held for outcome in singles),
        "single_data_upsets": sum(outcome.data_upset for outcome in singles),
        "q_glitch_ps": max((outcome.q_glitch for outcome in singles), default=0.0) * 1e3,
    }, missed


def table(cases):
    lines = ["node        state            drains  Qcrit (fC)  upset (fC)  2 Qcrit              100 fC"]
    for case in cases:
        def verdict(key):
            outcome = case.outcomes.get(key)
            if outcome is None:
                return "not run"
            text = "held" if outcome.held else ("data upset" if outcome.data_upset else "not held")
            return f"{text}, Q {outcome.q_glitch * 1e3:.0f} ps"
        qcrit = "no crossing" if not case.crossed_at_largest else f"{case.qcrit:.3f}"
        upset = "none" if case.upset is None else f"{case.upset:.2f}"
        lines.append(f"{case.node:<11} {case.state:<16} {case.kind}-type  {qcrit:>10}  {upset:>10}  {verdict('double'):<20} {verdict('largest')}")
    return lines


def record(cases, path):
    """The searches' results, for the multiple-node strikes that reuse each Qcrit."""
    rows = [
        {"node": case.node, "state": case.state, "stored": case.stored, "high": case.high, "qcrit_fc": case.qcrit, "upset_fc": case.upset}
        for case in cases
    ]
    Path(path).write_text(json.dumps(rows, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.seu.strike")
    parser.add_argument("cell")
    parser.add_argument("--descriptions", default="cells", help="folder of NAME/NAME.toml, or of NAME.toml")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="default: signoff's corner, from the environment")
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    try:
        description = description_path(arguments.descriptions, arguments.cell)
        netlist = arguments.netlist or os.environ["SIGNOFF_NETLIST"]
        if arguments.corner:
            where = spice.corner(arguments.corner)
            header = spice.header(where)
        else:
            where = corner_from_environment()
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
        cell = load_cell(description, netlist)
        bench = Bench(cell, description, where, header, folder)
        cases = bench.strike_all(arguments.workers)
    except KeyError as error:
        print(f"strike: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (CellError, CharacteriseError, SpiceError, StrikeError, switchlevel.SwitchError, OSError) as error:
        print(f"strike: {error}", file=sys.stderr)
        return 1
    found, missed = figures(cases, bench.storage + bench.control)
    print(f"{cell.name} at {where.name}: storage nodes {' '.join(bench.storage)}; control nodes {' '.join(bench.control) or 'none'}")
    print("\n".join(table(cases)))
    for line in bench.skipped:
        print(line)
    for node in missed:
        print(f"no crossing at {LARGEST:g} fC: {node}")
    print(f"{sum(case.runs for case in cases)} runs, {sum(case.seconds for case in cases):.1f} s of ngspice jobs")
    record(cases, folder / "strikes.json")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
