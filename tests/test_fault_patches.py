"""The planted faults of signoff/primitives.toml: each patch says in its first line that it is a
deliberate test bug, applies to the tree as it is (patch --dry-run), and is listed as a fault."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "cases" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_is_marked_applies_and_is_listed(patch):
    assert patch.read_text().startswith("deliberate test bug")
    r = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    listed = re.findall(r'^patch = "([^"]+)"', (ROOT / "signoff" / "primitives.toml").read_text(), re.M)
    assert str(patch.relative_to(ROOT)) in listed


def test_there_are_patches():
    assert len(PATCHES) >= 4
