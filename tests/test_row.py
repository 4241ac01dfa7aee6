import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / KIT_LEF
    if not path.is_file():
        pytest.fail(f"no kit LEF at {path}")
    return path.read_text()


def klayout(script, folder=None, **values):
    command = ["klayout", "-zz", "-r", str(CASES / script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def constants():
    run = klayout("row_constants.rb")
    assert run.returncode == 0, run.stderr
    return {name: int(value) * 0.001 for name, value in re.findall(r"^([A-Z][A-Z0-9_]*) (\d+)$", run.stdout, re.M)}


def test_site(constants):
    site = re.search(r"^SITE\s+CoreSite\n(.*?)^END\s+CoreSite", kit_lef(), re.M | re.S)
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", site[1])
    assert (constants["SITE"], constants["HEIGHT"]) == pytest.approx((float(size[1]), float(size[2])))


def test_rail(constants):
    inverter = re.search(r"^MACRO sg13g2_inv_1\n(.*?)^END sg13g2_inv_1", kit_lef(), re.M | re.S)
    rail = re.search(r"PIN VDD\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;", inverter[1], re.S)
    left, bottom, right, top = (float(value) for value in rail.groups())
    assert (left, bottom, right, top) == (0, 3.56, 1.44, 4)
    assert top - bottom == pytest.approx(constants["RAIL_WIDTH"])
    assert (top + bottom) / 2 == pytest.approx(constants["HEIGHT"])


def test_whole_sites(tmp_path):
    run = klayout("row_width.rb", tmp_path, width=3.36)
    assert run.returncode == 0, run.stderr
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("width, message", [("3.5", "whole number"), ("3.365", "whole number"), ("0", "not a length")])
def test_partial_sites(tmp_path, width, message):
    run = klayout("row_width.rb", tmp_path, width=width)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


def test_lef_grid(constants):
    from kilt import lef

    assert (lef.SITE_WIDTH, lef.ROW_HEIGHT) == pytest.approx((constants["SITE"], constants["HEIGHT"]))
    assert (lef.TRACK_X, lef.TRACK_Y) == pytest.approx((constants["TRACK_X"], constants["TRACK_Y"]))
    long = constants["VIA1"] + 2 * constants["VIA1_ENCLOSURE"]
    short = constants["VIA1"] + 2 * constants["VIA1_SIDE_ENCLOSURE"]
    assert lef.VIA1_WINDOW == pytest.approx((long, short))
