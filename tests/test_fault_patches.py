# ==================================================================================================
# test_fault_patches.py
# The planted faults apply and are listed
# ==================================================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "cases" / "faults").glob("*.patch"))
CONFIGS = [ROOT / "signoff" / "primitives.toml", ROOT / "signoff" / "npath_mixer.toml"]


def listed_patches() -> list[str]:
    return [path for config in CONFIGS
            for path in re.findall(r'^patch\s*=\s*"([^"]+)"', config.read_text(), re.M)]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_is_marked_applies_and_is_listed(patch):
    assert patch.read_text().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert str(patch.relative_to(ROOT)) in listed_patches()


def test_every_listed_patch_exists():
    listed = listed_patches()
    assert len(listed) >= 4
    # One patch may serve two entries, each judged by another check.
    assert sorted({ROOT / path for path in listed}) == PATCHES
