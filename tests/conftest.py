import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def extracted():
    """Folder of the netlists that `signoff extract` writes, made first where missing."""
    subprocess.run(["make", "--no-print-directory", "-s", "extract"], cwd=ROOT, check=True)
    return ROOT / "build" / "extracted"
