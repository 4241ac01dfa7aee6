from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from kilt import characterise, spice, verilog
from kilt.cell import load_cell

CASES = Path(__file__).parent / "cases"
TYP = spice.corner("typ")
GRID = (0.0186, 0.51636, 1.263, 2.5074)
MARGIN = 0.045

# entries of sg13g2_dlhq_1 that differ from the kit's typ tables by more than the margin, as
# (table, D slew, GATE slew): reason; a listed miss does not fail the test, an unlisted one does
MISSES = {
    ("hold_falling fall", 0.0186, 2.5074): "51 ps later than the kit's. The extraction of sg13g2_dlhq_1 that the "
    "project characterises holds 0.92 fF between gate_b and gate_bb, which slows the closing edge inside the cell "
    "most at slow GATE slews; the architecture (Characterisation) traces the remaining difference to it",
}


def kit_table(kit, pin, timing_type, table):
    for group in kit.get_group("pin", pin).get_groups("timing"):
        if str(group["related_pin"]).strip('"') == "GATE" and str(group["timing_type"]) == timing_type:
            return np.asarray(group.get_group(table).get_array("values"), dtype=float)
    pytest.fail(f"the kit has no {timing_type} {table} on {pin}")


@pytest.fixture(scope="module")
def searched(extracted, tmp_path_factory):
    cell = load_cell(CASES / "sg13g2_dlhq_1.toml", extracted / "sg13g2_dlhq_1.spice")
    folder = tmp_path_factory.mktemp("kit_grid")
    calls = {
        "rise": lambda: characterise.constraint_job(cell, TYP, folder / "rise", True, slews=GRID),
        "fall": lambda: characterise.constraint_job(cell, TYP, folder / "fall", False, slews=GRID),
        "width": lambda: characterise.width_job(cell, TYP, folder / "width", slews=GRID),
    }
    with ThreadPoolExecutor(len(calls)) as pool:
        return dict(zip(calls, pool.map(lambda call: call(), calls.values())))


def differences(searched, kit):
    """{(table, D slew, GATE slew): ours less the kit's}, over the kit's grid."""
    found = {}
    for kind in ("setup", "hold"):
        for side in ("rise", "fall"):
            theirs = kit_table(kit, "D", f"{kind}_falling", f"{side}_constraint")
            ours = np.asarray(searched[side][kind])
            for i, data in enumerate(GRID):
                for j, enable in enumerate(GRID):
                    found[(f"{kind}_falling {side}", data, enable)] = ours[i][j] - theirs[i][j]
    theirs = kit_table(kit, "GATE", "min_pulse_width", "rise_constraint").ravel()
    for j, enable in enumerate(GRID):
        found[("min_pulse_width", None, enable)] = searched["width"]["width"][j] - theirs[j]
    return found


def test_searches_against_the_kit(searched, kit_liberty):
    _, kit = verilog.read_cell(kit_liberty, "sg13g2_dlhq_1")
    found = differences(searched, kit)
    worst = {}
    for (table, *_), difference in found.items():
        worst[table] = max(worst.get(table, 0.0), abs(difference))
    print("\nworst difference from the kit (ps): " + ", ".join(f"{table} {value * 1000:.1f}" for table, value in worst.items()))
    misses = {key for key, difference in found.items() if abs(difference) > MARGIN}
    assert misses == set(MISSES)


def test_width_never_below_a_full_ramp(searched):
    for slew, width in zip(GRID, searched["width"]["width"]):
        assert width >= characterise.ramp(slew)


def test_setup_later_than_hold(searched):
    # captures come before keeps, so setup plus hold is never negative
    for side in ("rise", "fall"):
        total = np.asarray(searched[side]["setup"]) + np.asarray(searched[side]["hold"])
        assert (total >= -1e-9).all()
