"""Each planted fault's patch still applies to the current sources (a stale patch is a fault that
cannot be planted, which signoff reports as an error), and says first that it is a deliberate test bug."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 2


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_and_says_so(patch, tmp_path):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    assert shutil.which("patch"), "patch is not installed"
    copy = tmp_path / "p"
    for tree in ("cells", "layout", "netlist"):
        shutil.copytree(ROOT / tree, copy / tree)
    r = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
