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
