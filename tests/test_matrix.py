import itertools
import random
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from kilt import matrix
from kilt.matrix import MatrixError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/ki_mtxlat_1/ki_mtxlat_1.spice"
DESCRIPTION = ROOT / "cells/ki_mtxlat_1/ki_mtxlat_1.toml"
STORAGE = [f"{column}{row}" for column in "abcde" for row in range(1, 5)]


@pytest.fixture(scope="module")
def wiring():
    return matrix.read_wiring(SCHEMATIC.read_text())


def merged_broken(feeds):
    """Triples of the twenty storage nodes that the merged model finds unrecovered."""
    return sorted(
        " ".join(nets)
        for nets in itertools.combinations(STORAGE, 3)
        if not matrix.recovers(feeds, {matrix.merged(name) for name in nets})
    )


# the committed wiring

def test_committed_wiring_is_the_search_result(wiring):
    text = SCHEMATIC.read_text()
    found, _ = matrix.search(1, 100000)
    assert found == wiring
    command = matrix.COMMAND.format(seed=1, limit=100000, path="cells/ki_mtxlat_1/ki_mtxlat_1.spice")
    assert matrix.rewrite(text, found, command) == text
    assert text.splitlines()[0].endswith(f"written by {command}")


def test_committed_wiring_meets_the_constraints(wiring):
    assert matrix.well_formed(wiring)
    assert matrix.isst_reaches_last_column(wiring)
    assert matrix.failures(matrix.inputs(wiring)) == []
    q_line = next(line for line in SCHEMATIC.read_text().splitlines() if line.startswith("xout "))
    feedback = next(line for line in SCHEMATIC.read_text().splitlines() if line.startswith("xf1 "))
    assert q_line.split()[1:3] == ["Q", "e1"]
    assert feedback.split()[1:3] == ["e1", "a1"]


# the constraints, each just broken

def test_device_with_one_input_twice(wiring):
    broken = {column: list(pairs) for column, pairs in wiring.items()}
    first, _ = broken["c"][0]
    broken["c"][0] = (first, first)
    assert not matrix.well_formed(broken)


def test_node_feeding_three_devices(wiring):
    broken = {column: list(pairs) for column, pairs in wiring.items()}
    pairs = broken["d"]
    spare = next(index for index in range(4) if index not in pairs[0])
    pairs[0] = (pairs[0][0], spare)
    assert not matrix.well_formed(broken)


def test_isst_cone_missing_one_last_device():
    # b4 feeds c1 and c2 only, which feed d1 and d2 only, which feed e1 and e2 only
    wiring = {
        "b": [(0, 1), (2, 3), (0, 2), (1, 3)],
        "c": [(2, 3), (2, 3), (0, 1), (0, 1)],
        "d": [(0, 1), (0, 1), (2, 3), (2, 3)],
        "e": [(0, 1), (0, 1), (2, 3), (2, 3)],
    }
    assert matrix.well_formed(wiring)
    assert not matrix.isst_reaches_last_column(wiring)
    wiring["e"] = [(0, 2), (1, 3), (0, 2), (1, 3)]
    assert matrix.isst_reaches_last_column(wiring)


def test_recovery_of_hand_cases():
    # a ring of four two-input devices in which every node feeds both inputs of the next
    feeds = {"a1": ("d1", "d1"), "b1": ("a1", "a1"), "c1": ("b1", "b1"), "d1": ("c1", "c1")}
    assert not matrix.recovers(feeds, {"a1"})
    feeds = {"x": ("y", "z"), "y": ("z", "x"), "z": ("x", "y")}
    assert matrix.recovers(feeds, {"x"})
    assert not matrix.recovers(feeds, {"x", "y"})
    assert not matrix.recovers(feeds, {"y", "x"})


def test_search_limit():
    seed = next(seed for seed in range(100) if matrix.failures(matrix.inputs(matrix.draw(random.Random(seed)))))
    with pytest.raises(MatrixError, match="no wiring"):
        matrix.search(seed, 1)


def test_garbled_wiring():
    text = SCHEMATIC.read_text()
    with pytest.raises(MatrixError, match="markers"):
        matrix.read_wiring(text.replace(matrix.BEGIN, "* begins"))
    with pytest.raises(MatrixError, match="unreadable"):
        matrix.read_wiring(text.replace("xb1 b1 ", "xb1 b1 a2 "))
    with pytest.raises(MatrixError, match="column order"):
        matrix.read_wiring(text.replace("xc1 c1 b", "xc1 c1 a"))
    lines = [line for line in text.splitlines() if not line.startswith("xe4 ")]
    with pytest.raises(MatrixError, match="every device"):
        matrix.read_wiring("\n".join(lines))


# every single-interlock drop, at switch level against the merged model

def analysed(drop):
    device, dropped, kept, text, folder = drop
    path = Path(folder) / f"drop_{device}_{dropped}.spice"
    path.write_text(text)
    return device, dropped, kept, matrix.broken_triples(path, DESCRIPTION)


def test_every_drop_breaks_triples(wiring, tmp_path):
    drops = [(*drop, str(tmp_path)) for drop in matrix.drops(SCHEMATIC.read_text())]
    assert len(drops) == 32
    with ProcessPoolExecutor(max_workers=os.cpu_count()) as pool:
        results = list(pool.map(analysed, drops))
    feeds = matrix.inputs(wiring)
    for device, dropped, kept, broken in results:
        changed = dict(feeds)
        changed[matrix.merged(device)] = (matrix.merged(kept), matrix.merged(kept))
        assert broken == merged_broken(changed), f"{device}: {dropped} onto {kept}"
        assert broken, f"{device}: {dropped} onto {kept} breaks no triple"


def test_fault_patch_is_one_of_the_drops():
    patch = (ROOT / "tests/faults/matrix_dropped_interlock.patch").read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    removed = [line[1:] for line in patch.splitlines() if line.startswith("-x")]
    added = [line[1:] for line in patch.splitlines() if line.startswith("+x")]
    assert len(removed) == len(added) == 1
    text = SCHEMATIC.read_text()
    assert any(schematic == text.replace(removed[0], added[0]) for *_, schematic in matrix.drops(text))


# separation: the least nets that a cut of a row of the nodes must carry

def nets_of(*pairs):
    return {f"n{index}": (source, frozenset(pins)) for index, (source, pins) in enumerate(pairs)}


def brute(nets, passing, ends=(None, None)):
    """Every order tried, for the cross-check of the dynamic programme."""
    nodes = sorted(set().union(*(pins for _, pins in nets.values())))
    best = None
    for order in itertools.permutations(nodes):
        if ends[0] is not None and order[0] != ends[0]:
            continue
        if ends[1] is not None and order[-1] != ends[1]:
            continue
        counts = []
        for position, name in enumerate(order):
            left, right = set(order[:position]), set(order[position + 1 :])
            if passing:
                counts.append(sum(1 for source, pins in nets.values() if source != name and pins & left and pins & right))
            elif right:
                counts.append(sum(1 for _, pins in nets.values() if pins & (left | {name}) and pins & right))
        worst = max(counts)
        best = worst if best is None else min(best, worst)
    return best


def test_separation_of_hand_cases():
    path = nets_of(("a", "ab"), ("b", "bc"), ("c", "cd"))
    assert matrix.separation(path)[0] == 1
    assert matrix.separation(path, passing=True)[0] == 0
    star = nets_of(("s", "swxyz"))
    assert matrix.separation(star)[0] == 1
    assert matrix.separation(star, passing=True)[0] == 1
    # every pair of four nodes: any order has 2 x 2 = 4 nets across its middle, and 2 passing
    # the second and third node
    clique = nets_of(*((first, first + second) for first, second in itertools.combinations("abcd", 2)))
    assert matrix.separation(clique)[0] == 4
    assert matrix.separation(clique, passing=True)[0] == 2


def test_separation_just_past_the_limit():
    # a node's own output passes on its own wire: one such net fits through no cut at all,
    # and a second net of the same three nodes driven from another node needs one wire
    one = nets_of(("a", "abc"))
    two = nets_of(("a", "abc"), ("b", "abc"))
    assert matrix.separation(one, passing=True)[0] == 0
    assert matrix.separation(two, passing=True)[0] == 1


def test_separation_order_reaches_its_width():
    nets = nets_of(("a", "ac"), ("b", "bd"), ("c", "ce"), ("d", "da"), ("e", "eb"))
    for passing in (False, True):
        width, order, counts = matrix.separation(nets, passing)
        assert max(counts) == width
        assert sorted(order) == list("abcde")


def test_separation_against_every_order():
    generator = random.Random(3)
    for _ in range(6):
        nodes = "abcdef"
        pairs = []
        for source in nodes:
            loads = generator.sample([name for name in nodes if name != source], generator.choice((1, 2)))
            pairs.append((source, source + "".join(loads)))
        nets = nets_of(*pairs)
        for passing in (False, True):
            assert matrix.separation(nets, passing)[0] == brute(nets, passing)
            assert matrix.separation(nets, passing, ("a", "f"))[0] == brute(nets, passing, ("a", "f"))
            assert matrix.separation(nets, passing, ("f", "a"))[0] == brute(nets, passing, ("f", "a"))


def test_separation_ends_in_both_orders():
    # a star is cheapest with its source inside the row; pinning the source to either end
    # costs the same in both orders
    nets = nets_of(("s", "sxyz"), ("x", "xy"))
    free = matrix.separation(nets, passing=True)[0]
    first = matrix.separation(nets, passing=True, ends=("s", None))
    last = matrix.separation(nets, passing=True, ends=(None, "s"))
    assert first[1][0] == "s" and last[1][-1] == "s"
    assert first[0] == last[0] == brute(nets, True, ("s", None)) == brute(nets, True, (None, "s"))
    assert free <= first[0]


def test_separation_garbled():
    with pytest.raises(MatrixError):
        matrix.separation({})
    with pytest.raises(MatrixError):
        matrix.separation(nets_of(("a", "a")))
    with pytest.raises(MatrixError):
        matrix.separation(nets_of(("z", "ab")))
    with pytest.raises(MatrixError):
        matrix.separation(nets_of(("a", "ab")), ends=("q", None))
    with pytest.raises(MatrixError):
        matrix.separation(nets_of(("a", "ab")), ends=("a", "a"))
    many = nets_of(*((f"x{index}", (f"x{index}", f"x{index + 1}")) for index in range(matrix.MOST_NODES)))
    with pytest.raises(MatrixError):
        matrix.separation(many)


def test_separations_of_the_committed_wiring(wiring):
    assert matrix.separation(matrix.matrix_nets(wiring))[0] == 9
    assert matrix.separation(matrix.matrix_nets(wiring), passing=True)[0] == 7
    nets = matrix.cell_nets(wiring)
    assert len(nets) == 16 + 8
    assert matrix.separation(nets)[0] == 10
    assert matrix.separation(nets, passing=True)[0] == 8
    row = matrix.row_nets(wiring)
    assert len(row) == 20
    assert row["a1"][0] == "inputs" and {"inputs", "output"} <= row["e3"][1] and "output" not in row["e2"][1]
    width, order, _ = matrix.separation(row, ends=matrix.ROW_ENDS)
    assert (width, order[0], order[-1]) == (9, "inputs", "output")
    assert matrix.separation(row, passing=True, ends=matrix.ROW_ENDS)[0] == 8


def test_separation_command(tmp_path, capsys):
    assert matrix.main(["--separation", str(SCHEMATIC)]) == 0
    printed = capsys.readouterr().out
    assert "matrix crossing 9:" in printed and "cell passing 8:" in printed and "row crossing 9:" in printed
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(SCHEMATIC.read_text().replace("* matrix wiring ends", ""))
    assert matrix.main(["--separation", str(garbled)]) == 1
    assert matrix.main(["--separation", str(tmp_path / "missing.spice")]) == 1


def test_separation_scan():
    found = matrix.scan_separations(7, 1, 2000)
    assert sum(found.values()) == 1
    ((matrix_crossing, matrix_passing, cell_crossing, cell_passing),) = found
    assert matrix_passing <= matrix_crossing <= cell_crossing
    assert matrix_passing <= cell_passing
    with pytest.raises(MatrixError):
        matrix.scan_separations(7, 5, 1)
