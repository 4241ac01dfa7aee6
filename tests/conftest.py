import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def extracted():
    """Folder of the netlists that `signoff extract` writes, made first where missing."""
    subprocess.run(["make", "--no-print-directory", "-s", "extract"], cwd=ROOT, check=True)
    return ROOT / "build" / "extracted"


@pytest.fixture(scope="session")
def kit_liberty():
    """The kit's typ Liberty; a test that needs it fails where the kit is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    if not path.is_file():
        pytest.fail(f"no kit Liberty at {path}")
    return path
