"""Planted fault patches."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
PATCHES = sorted({fault["patch"] for fault in CONFIG.get("fault", []) if "patch" in fault})


def test_every_patch_is_listed():
    listed = {Path(patch).name for patch in PATCHES}
    assert listed == {path.name for path in (ROOT / "tests/faults").glob("*.patch")}


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_test_bug(patch):
    first = (ROOT / patch).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug:")


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies_to_a_copy(patch, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "leida", copy / "leida")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / patch)], cwd=copy,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
