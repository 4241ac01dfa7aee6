"""Switch-level recovery, control upsets and static paths of a cell's transistor netlist."""

import argparse
import itertools
import os
import re
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from kilt.cell import CellError, description_path, read_description

X = 2
STRONG, WEAK, NONE = 2, 1, 0

# devices longer than the kit's 0.13 um are keepers
KEEPER_LENGTH = 0.13e-6 * 1.01

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SETTLE_LIMIT = 200
MAX_FREE = 14


class SwitchError(Exception):
    pass


class Undecided(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    weak: bool


class Sets:
    """Disjoint sets of hashable items; a join puts the first item's set under the second's root."""

    def __init__(self):
        self.parent = {}

    def find(self, item):
        while self.parent.get(item, item) != item:
            item = self.parent[item]
        return item

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[first] = second


# netlist

def si_value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise SwitchError(f"unreadable value {text!r}")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SwitchError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(lines):
    """{name: (ports, body lines)} of every .subckt in the netlist."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise SwitchError(f"unreadable subcircuit line: {line}")
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if not current:
                raise SwitchError(".ends with no .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise SwitchError(f"subcircuit {current[0]} has no .ends")
    return found


def mos_kind(model):
    model = model.lower()
    if "nmos" in model or "nfet" in model:
        return "n"
    if "pmos" in model or "pfet" in model:
        return "p"
    return None


def flatten(name, table, path, nets, devices, joins, depth=0):
    if depth > 20:
        raise SwitchError(f"subcircuit {name} nests too deep")
    ports, body = table[name]

    def net(word):
        word = word.lower()
        if word in ("0", "gnd"):
            return "vss"
        return nets.get(word, f"{path}{word}")

    for line in body:
        words = line.split()
        element = words[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if element[0] in "mx" and positional:
            model = positional[-1].lower()
            terminals = positional[:-1]
            if element[0] == "x" and model in table:
                inner_ports = table[model][0]
                if len(terminals) != len(inner_ports):
                    raise SwitchError(f"{line}: {len(terminals)} nets for the {len(inner_ports)} ports of {model}")
                mapping = {port: net(word) for port, word in zip(inner_ports, terminals)}
                flatten(model, table, f"{path}{element}/", mapping, devices, joins, depth + 1)
                continue
            kind = mos_kind(model)
            if kind is None or len(terminals) != 4:
                raise SwitchError(f"unreadable device line: {line}")
            try:
                length = si_value(params["l"])
                si_value(params["w"])
            except KeyError as error:
                raise SwitchError(f"{line}: no {error.args[0]}") from error
            drain, gate, source, _ = (net(word) for word in terminals)
            devices.append(Device(f"{path}{element}", kind, drain, gate, source, length > KEEPER_LENGTH))
        elif element[0] == "c" and len(positional) >= 3:
            continue
        elif element[0] == "r" and len(positional) >= 3:
            joins.append((net(positional[0]), net(positional[1])))
        elif element.startswith("."):
            continue
        else:
            raise SwitchError(f"unreadable line: {line}")


def read_netlist(path, cell):
    """(ports, devices) of `cell`, flattened, with nets joined by resistors merged and names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise SwitchError(f"no netlist {path}")
    table = subcircuits(logical_lines(path.read_text()))
    name = cell.lower()
    if name not in table:
        raise SwitchError(f"{path}: no subcircuit {cell}")
    ports = table[name][0]
    devices, joins = [], []
    flatten(name, table, "", {port: port for port in ports}, devices, joins)
    if not devices:
        raise SwitchError(f"{path}: {cell} has no transistor")
    if joins:
        devices = merge_joins(devices, joins, set(ports))
    return ports, devices


def merge_joins(devices, joins, ports):
    sets = Sets()
    for first, second in joins:
        # a port keeps its name
        if sets.find(first) in ports:
            first, second = second, first
        sets.join(first, second)
    find = sets.find
    return [Device(d.name, d.kind, find(d.drain), find(d.gate), find(d.source), d.weak) for d in devices]


# network

@dataclass
class Component:
    nets: list
    devices: list
    gates: list
    boundary: list


class Network:
    """Nets, devices and channel-connected components of one cell, with its inputs as sources."""

    def __init__(self, ports, devices, inputs):
        self.ports = list(ports)
        for rail in ("vdd", "vss"):
            if rail not in self.ports:
                raise SwitchError(f"no port {rail.upper()}")
        self.inputs = [pin.lower() for pin in inputs]
        missing = [pin for pin in self.inputs if pin not in self.ports]
        if missing:
            raise SwitchError(f"no input port {', '.join(missing)}")
        self.devices = devices
        names = {"vdd", "vss", *self.inputs}
        for device in devices:
            names.update((device.drain, device.gate, device.source))
        self.names = sorted(names)
        self.index = {name: number for number, name in enumerate(self.names)}
        self.vdd, self.vss = self.index["vdd"], self.index["vss"]
        self.sources = {self.vdd, self.vss} | {self.index[pin] for pin in self.inputs}
        self.edges = [(self.index[d.drain], self.index[d.source], self.index[d.gate], d.kind, d.weak) for d in devices]
        self.components = self.channel_components()
        self.component_of = {}
        for number, component in enumerate(self.components):
            for net in component.nets:
                self.component_of[net] = number
        self.gated = {}
        for number, component in enumerate(self.components):
            for gate in component.gates:
                self.gated.setdefault(gate, []).append(number)
        kinds = {}
        for drain, source, _, kind, _ in self.edges:
            for net in (drain, source):
                kinds.setdefault(net, set()).add(kind)
        self.main = {net for net, found in kinds.items() if found == {"n", "p"} and net not in self.sources}
        self.cache = {}

    def name(self, net):
        return self.names[net]

    def channel_components(self):
        sets = Sets()
        for drain, source, _, _, _ in self.edges:
            if drain not in self.sources and source not in self.sources:
                sets.join(drain, source)
        groups = {}
        for drain, source, _, _, _ in self.edges:
            for net in (drain, source):
                if net not in self.sources:
                    groups.setdefault(sets.find(net), set()).add(net)
        components = []
        for root in sorted(groups):
            nets = sorted(groups[root])
            members = set(nets)
            devices = [edge for edge in self.edges if edge[0] in members or edge[1] in members]
            gates = sorted({edge[2] for edge in devices} - {self.vdd, self.vss})
            boundary = sorted({net for edge in devices for net in edge[:2]} & (self.sources - {self.vdd, self.vss}))
            components.append(Component(nets, devices, gates, boundary))
        return components

    def fresh(self, vector):
        values = [X] * len(self.names)
        self.apply(values, vector)
        return values

    def apply(self, values, vector):
        values[self.vdd], values[self.vss] = 1, 0
        for pin, level in vector.items():
            values[self.index[pin.lower()]] = level

    # one component

    def evaluate(self, number, values, held, optimistic=False):
        component = self.components[number]
        key = (
            number,
            optimistic,
            tuple(values[net] for net in component.gates),
            tuple(values[net] for net in component.boundary),
            tuple(values[net] for net in component.nets),
            tuple(net in held for net in component.nets),
        )
        found = self.cache.get(key)
        if found is None:
            found = self.solve(component, values, held, optimistic)
            self.cache[key] = found
        return found

    def solve(self, component, values, held, optimistic):
        """{net: value} of the component's free nets from paths to the rails, inputs and held nets."""
        free = [net for net in component.nets if net not in held]
        terminal = self.sources | (held & set(component.nets))
        definite, possible = [], []
        for drain, source, gate, kind, weak in component.devices:
            level = values[gate]
            on = level == (1 if kind == "n" else 0)
            if on:
                definite.append((drain, source, kind, weak))
            if on or (level == X and not optimistic):
                possible.append((drain, source, kind, weak))

        def reach(devices, level, strong_only):
            seeds = {net for net in terminal if values[net] == level}
            found = set()
            frontier = []
            adjacency = {}
            for drain, source, kind, weak in devices:
                strong = not weak and kind == ("p" if level == 1 else "n")
                if strong_only and not strong:
                    continue
                adjacency.setdefault(drain, []).append(source)
                adjacency.setdefault(source, []).append(drain)
            for seed in seeds:
                frontier.append(seed)
            while frontier:
                net = frontier.pop()
                for other in adjacency.get(net, ()):
                    if other in terminal or other in found:
                        continue
                    found.add(other)
                    frontier.append(other)
            return found

        strength = {}
        for name, devices in (("definite", definite), ("possible", possible)):
            for level in (1, 0):
                strong = reach(devices, level, True)
                any_path = reach(devices, level, False)
                strength[(name, level)] = {net: STRONG if net in strong else WEAK for net in any_path}

        result, floating = {}, []
        for net in free:
            up = strength[("definite", 1)].get(net, NONE)
            down = strength[("definite", 0)].get(net, NONE)
            up_possible = strength[("possible", 1)].get(net, NONE)
            down_possible = strength[("possible", 0)].get(net, NONE)
            if up_possible == NONE and down_possible == NONE:
                floating.append(net)
            elif up > down_possible:
                result[net] = 1
            elif down > up_possible:
                result[net] = 0
            elif down_possible == NONE and values[net] == 1:
                result[net] = 1
            elif up_possible == NONE and values[net] == 0:
                result[net] = 0
            else:
                result[net] = X
        if floating:
            result.update(self.share(floating, definite, possible, values))
        return result

    def share(self, floating, definite, possible, values):
        """Floating nets keep their charge; nets joined while floating share it."""
        members = set(floating)
        sets = Sets()
        find = sets.find
        for drain, source, _, _ in definite:
            if drain in members and source in members:
                sets.join(drain, source)
        groups = {}
        for net in floating:
            groups.setdefault(find(net), []).append(net)
        level = {}
        for root, nets in groups.items():
            # a gate output outweighs the small stack nodes joined to it
            found = {values[net] for net in nets if net in self.main} or {values[net] for net in nets}
            level[root] = next(iter(found)) if len(found) == 1 else X
        for drain, source, _, _ in possible:
            if drain in members and source in members:
                first, second = find(drain), find(source)
                if first != second and level[first] != level[second]:
                    level[first] = level[second] = X
        return {net: level[find(net)] for net in floating}

    # settling

    def settle(self, values, held=frozenset(), accept=None, optimistic=False, start=None):
        """Evaluates components in event order until nothing changes; Undecided past the count limit."""
        held = set(held)
        queue = deque(range(len(self.components)) if start is None else sorted(start))
        queued = set(queue)
        limit = SETTLE_LIMIT * max(1, len(self.components))
        count = 0
        while queue:
            number = queue.popleft()
            queued.discard(number)
            count += 1
            if count > limit:
                raise Undecided("no settled state within the evaluation limit")
            changed = []
            for net, level in self.evaluate(number, values, held, optimistic).items():
                if level != values[net] and (accept is None or accept(net, values[net], level)):
                    values[net] = level
                    changed.append(net)
            if not changed:
                continue
            touched = {number}
            for net in changed:
                touched.update(self.gated.get(net, ()))
            for other in sorted(touched):
                if other not in queued:
                    queue.append(other)
                    queued.add(other)
        return values

    def touched(self, nets):
        """Components that hold any of the nets or are gated by them."""
        found = set()
        for net in nets:
            found.update(self.gated.get(net, ()))
            if net in self.component_of:
                found.add(self.component_of[net])
        return found

    def write(self, vectors):
        """Settled values after applying the input vectors in turn, the first from nothing known."""
        values = self.fresh(vectors[0])
        self.settle(values, optimistic=True)
        self.settle(values)
        for vector in vectors[1:]:
            self.apply(values, vector)
            self.settle(values)
        return values

    def floating(self, values):
        """Non-source nets that no conducting or possibly conducting device joins to a source."""
        adjacency = {}
        for drain, source, gate, kind, _ in self.edges:
            if values[gate] != (0 if kind == "n" else 1):
                adjacency.setdefault(drain, []).append(source)
                adjacency.setdefault(source, []).append(drain)
        reached = set(self.sources)
        frontier = list(self.sources)
        while frontier:
            net = frontier.pop()
            for other in adjacency.get(net, ()):
                if other not in reached:
                    reached.add(other)
                    if other not in self.sources:
                        frontier.append(other)
        nets = {net for edge in self.edges for net in edge[:2]}
        return sorted(nets - reached)

    # structure

    def groups(self, values):
        """{net: group} of non-source nets joined by devices that conduct."""
        sets = Sets()
        for drain, source, gate, kind, _ in self.edges:
            if values[gate] == (1 if kind == "n" else 0) and drain not in self.sources and source not in self.sources:
                sets.join(drain, source)
        nets = {net for edge in self.edges for net in edge[:2] if net not in self.sources}
        return {net: sets.find(net) for net in nets}

    def looped(self, values):
        """Non-source nets whose conducting group lies on a feedback loop."""
        group = self.groups(values)
        graph = {}
        for drain, source, gate, _, _ in self.edges:
            if gate in self.sources or gate not in group:
                continue
            for net in (drain, source):
                if net in group:
                    graph.setdefault(group[gate], set()).add(group[net])
        cyclic = strongly_connected(graph)
        return {net for net, root in group.items() if root in cyclic}

    def static_path(self, values, devices=None):
        """A chain of conducting devices from a high source to a low one, as device names, or None."""
        high = {net for net in self.sources if values[net] == 1}
        low = {net for net in self.sources if values[net] == 0}
        chosen = range(len(self.edges)) if devices is None else devices
        conducting = [
            (self.edges[number][0], self.edges[number][1], self.devices[number].name)
            for number in chosen
            if values[self.edges[number][2]] == (1 if self.edges[number][3] == "n" else 0)
        ]
        adjacency = {}
        for drain, source, name in conducting:
            adjacency.setdefault(drain, []).append((source, name))
            adjacency.setdefault(source, []).append((drain, name))
        for start in sorted(high):
            came = {start: None}
            frontier = deque([start])
            while frontier:
                net = frontier.popleft()
                for other, name in adjacency.get(net, ()):
                    if other in came:
                        continue
                    came[other] = (net, name)
                    if other in low:
                        path, step = [], other
                        while came[step]:
                            step, device = came[step]
                            path.append(device)
                        return list(reversed(path))
                    if other not in self.sources:
                        frontier.append(other)
        return None


def strongly_connected(graph):
    """Nodes on a cycle of a directed graph {node: successors}, self-loops included."""
    index, low, stack, on_stack, found = {}, {}, [], set(), set()
    counter = [0]

    def visit(node):
        work = [(node, iter(sorted(graph.get(node, ()))))]
        index[node] = low[node] = counter[0]
        counter[0] += 1
        stack.append(node)
        on_stack.add(node)
        while work:
            current, successors = work[-1]
            advanced = False
            for other in successors:
                if other not in index:
                    index[other] = low[other] = counter[0]
                    counter[0] += 1
                    stack.append(other)
                    on_stack.add(other)
                    work.append((other, iter(sorted(graph.get(other, ())))))
                    advanced = True
                    break
                if other in on_stack:
                    low[current] = min(low[current], index[other])
            if advanced:
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[current])
            if low[current] == index[current]:
                members = []
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    members.append(member)
                    if member == current:
                        break
                if len(members) > 1 or current in graph.get(current, ()):
                    found.update(members)

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return found


# the cell's settled states

OUTCOMES = ("recovered", "undecided", "unrecovered")


def worse(first, second):
    """The worse of two outcomes: an upset left wrong outranks one left undecided."""
    return max(first, second, key=OUTCOMES.index)


@dataclass
class State:
    label: str
    vectors: list
    values: list
    stored: int = -1
    hold: bool = False


class Analysis:
    """Settled states, storage and control nodes of one cell, found from its netlist's structure."""

    def __init__(self, network, kind, data="", enable="", output=""):
        self.network = network
        self.kind = kind
        self.data, self.enable = data.lower(), enable.lower()
        self.output = output.lower()
        if self.output not in network.index:
            raise SwitchError(f"no output {output}")
        self.states = [State(label, vectors, network.write(vectors), stored, hold) for label, vectors, stored, hold in self.plans()]
        self.storage = self.find_storage()
        if not self.storage:
            raise SwitchError("no storage node found: no gate output lies on a feedback loop of the hold state")
        self.control = self.find_control()

    def plans(self):
        if self.kind == "celement":
            first, second = self.network.inputs
            for a in (0, 1):
                for b in (0, 1):
                    for bit in ([a] if a == b else [0, 1]):
                        label = f"{first.upper()}={a} {second.upper()}={b} {self.output.upper()}={bit}"
                        vectors = [{first: bit, second: bit}]
                        if a != b:
                            vectors.append({first: a, second: b})
                        yield label, vectors, bit, a != b
        elif self.kind == "latch":
            for d in (0, 1):
                yield f"transparent D={d}", [{self.data: d, self.enable: 1}], d, False
            for bit in (0, 1):
                for d in (bit, 1 - bit):
                    vectors = [{self.data: bit, self.enable: 1}, {self.data: bit, self.enable: 0}, {self.data: d, self.enable: 0}]
                    yield f"hold {bit} D={d}", vectors, bit, True
        else:
            raise SwitchError(f"no switch-level states for a {self.kind}")

    def hold_states(self):
        return [state for state in self.states if state.hold]

    def find_storage(self):
        network = self.network
        looped = set()
        for state in self.hold_states():
            looped |= network.looped(state.values)
        definite = [net for net in network.main if all(state.values[net] != X for state in self.hold_states())]
        return sorted(net for net in definite if net in looped)

    def find_control(self):
        if self.kind != "latch":
            return []
        network = self.network
        control = {network.index[self.enable]}
        grown = True
        while grown:
            grown = False
            for component in network.components:
                members = set(component.nets)
                touches = {net for edge in component.devices for net in edge[:2]} - members
                if set(component.gates) <= control | {network.vdd, network.vss} and touches <= {network.vdd, network.vss}:
                    new = (members & network.main) - control
                    if new:
                        control |= new
                        grown = True
        return sorted(control - {network.index[self.enable]})

    def label(self, nets):
        return " ".join(self.network.name(net) for net in nets)

    # upsets

    def judged(self):
        return sorted(set(self.storage) | set(self.control) | {self.network.index[self.output]})

    def outcome(self, state, upset):
        """'recovered', 'unrecovered' or 'undecided' for nets upset together in a settled state."""
        network = self.network
        reference = state.values
        values = list(reference)
        held = set(upset)
        for net in held:
            values[net] = 1 - reference[net]

        def toward_wrong(net, old, new):
            if reference[net] == X:
                return True
            rank = {reference[net]: 0, X: 1, 1 - reference[net]: 2}
            return rank[new] > rank[old]

        try:
            network.settle(values, held=held, accept=toward_wrong, start=network.touched(held))
            moved = {net for net, level in enumerate(values) if level != reference[net]}
            network.settle(values, start=network.touched(moved))
        except Undecided:
            return "undecided"
        judged = self.judged()
        if any(values[net] == X for net in judged):
            return "undecided"
        if any(values[net] != reference[net] for net in judged):
            return "unrecovered"
        return "recovered"

    def upsets(self, sets, opposite_only=False):
        """{(nets, stored value): outcome}, the worse over the hold states of that value."""
        results = {}
        for state in self.hold_states():
            if opposite_only and state.values[self.network.index[self.data]] == state.stored:
                continue
            for nets in sets:
                key = (nets, state.stored)
                results[key] = worse(results.get(key, "recovered"), self.outcome(state, nets))
        return results

    # static paths

    def static_paths(self):
        """[(label, device chain)] of the written states and of the hold cases, and the number of hold cases."""
        found = []
        for state in self.states:
            path = self.network.static_path(state.values)
            if path:
                found.append((state.label, path))
        cases = 0
        for label, path in self.hold_cases():
            cases += 1
            if path:
                found.append((label, path))
        return found, cases

    def hold_cases(self):
        """(label, device chain or None) for every part of every hold state, with its storage nodes at any level.

        With the inputs and control nodes at their hold levels, the devices that stay on or may
        turn on split the cell into parts. Each part is settled alone from every level of the
        storage nodes inside it and at its gates, so the cases include every hold state that a
        late GATE edge or a mixed first column can reach. A case counts only where every gate
        output of the part settles at a rail, since a fight is no settled state.
        """
        network = self.network
        storage = set(self.storage)
        for state in self.hold_states():
            values = state.values
            kept = [
                number
                for number, (_, _, gate, kind, _) in enumerate(network.edges)
                if gate in storage or values[gate] != (0 if kind == "n" else 1)
            ]
            parts = self.parts(kept)
            for nets, devices in parts:
                free = sorted(({network.edges[number][2] for number in devices} | set(nets)) & storage)
                if not free:
                    continue
                if len(free) > MAX_FREE:
                    raise SwitchError(f"a part with {len(free)} storage nodes and gates, more than {MAX_FREE}")
                components = sorted({network.component_of[net] for net in nets})
                for levels in itertools.product((0, 1), repeat=len(free)):
                    trial = list(values)
                    for net in nets:
                        if net not in network.main:
                            trial[net] = X
                    for net, level in zip(free, levels):
                        trial[net] = level
                    if not self.settle_part(trial, components, set(nets)):
                        continue
                    if any(trial[net] == X for net in nets if net in network.main):
                        continue
                    label = f"{state.label} with " + " ".join(f"{network.name(net)}={level}" for net, level in zip(free, levels))
                    yield label, network.static_path(trial, devices)

    def parts(self, kept):
        """[(nets, device numbers)] joined by the kept devices, sources apart."""
        network = self.network
        sets = Sets()
        for number in kept:
            drain, source = network.edges[number][:2]
            if drain not in network.sources and source not in network.sources:
                sets.join(drain, source)
        found = {}
        for number in kept:
            for net in network.edges[number][:2]:
                if net not in network.sources:
                    nets, devices = found.setdefault(sets.find(net), (set(), set()))
                    nets.add(net)
                    devices.add(number)
        return [(sorted(nets), sorted(devices)) for _, (nets, devices) in sorted(found.items())]

    def settle_part(self, values, components, nets):
        """Settles the part's own nets with everything else fixed; False when it does not settle."""
        for _ in range(SETTLE_LIMIT):
            moved = False
            for number in components:
                for net, level in self.network.evaluate(number, values, set()).items():
                    if net in nets and values[net] != level:
                        values[net] = level
                        moved = True
            if not moved:
                return True
        return False


def figures(analysis):
    """[(name, value)] that the bench prints, with the lines naming each miss."""
    lines = []
    paths, cases = analysis.static_paths()
    for label, path in paths:
        lines.append(f"static path in {label}: {' '.join(path)}")
    printed = [("static_paths", len(paths)), ("hold_cases", cases), ("storage_nodes", len(analysis.storage))]
    if analysis.kind != "latch":
        return printed, lines
    storage = analysis.storage
    sets = [tuple(nets) for size in (1, 2, 3) for nets in itertools.combinations(storage, size)]
    results = analysis.upsets(sets)
    by_size = {1: 0, 2: 0, 3: 0}
    undecided = 0
    for (nets, stored), found in sorted(results.items()):
        if found != "recovered":
            by_size[len(nets)] += 1
            undecided += found == "undecided"
            lines.append(f"storage upset of {analysis.label(nets)} holding {stored}: {found}")
    control = analysis.control
    single = analysis.upsets([(net,) for net in control], opposite_only=True)
    double = [tuple(nets) for nets in itertools.combinations(control, 2)]
    double += [(first, second) for first in control for second in storage]
    paired = analysis.upsets(double, opposite_only=True)
    for (nets, stored), found in sorted({**single, **paired}.items()):
        if found != "recovered":
            lines.append(f"control upset of {analysis.label(nets)} holding {stored}: {found}")
    floating = sum(len(set(analysis.network.floating(state.values)) & set(storage)) for state in analysis.hold_states())
    printed += [
        ("floating_nodes", floating),
        ("control_nodes", len(control)),
        ("unrecovered", sum(by_size.values())),
        ("undecided", undecided),
        ("snu_unrecovered", by_size[1]),
        ("dnu_unrecovered", by_size[2]),
        ("tnu_unrecovered", by_size[3]),
        ("control_unrecovered", sum(found != "recovered" for found in single.values())),
        ("control_pairs_unrecovered", sum(found != "recovered" for found in paired.values())),
    ]
    return printed, lines


def analyse(netlist, description, cell=None):
    table = read_description(description)
    name = cell or table.get("cell") or Path(description).stem
    ports, devices = read_netlist(netlist, name)
    try:
        inputs = list(table["inputs"])
        output = table["output"]
    except KeyError as error:
        raise SwitchError(f"{description}: no {error.args[0]}") from error
    network = Network(ports, devices, inputs)
    return Analysis(network, table.get("kind", ""), table.get("data", ""), table.get("enable", ""), output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.switchlevel")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--descriptions", default="cells", help="folder of NAME/NAME.toml, or of NAME.toml")
    arguments = parser.parse_args(argv)
    description = description_path(arguments.descriptions, arguments.cell)
    try:
        netlist = arguments.netlist or os.environ["SIGNOFF_NETLIST"]
        analysis = analyse(netlist, description, arguments.cell)
        printed, lines = figures(analysis)
    except KeyError:
        print("switchlevel: no --netlist and no SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    except (SwitchError, CellError) as error:
        print(f"switchlevel: {error}", file=sys.stderr)
        return 1
    print(f"storage nodes: {analysis.label(analysis.storage)}")
    print(f"control nodes: {analysis.label(analysis.control) or 'none'}")
    for line in lines:
        print(line)
    for name, value in printed:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
