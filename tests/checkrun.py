# ==================================================================================================
# checkrun.py
# Runs a layout check as make runs it
# ==================================================================================================
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
PROGRAMS = {"ring": "ring-check", "centroid": "centroid-check", "mim": "mim-check",
            "series": "series-check", "route": "route-check"}


def run(check: str, *args, env=None, cwd=ROOT) -> tuple[int, list[str], str]:
    result = subprocess.run([sys.executable, "-m", f"buswell.checks.{check}", *map(str, args)],
                            cwd=cwd, env=env, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.splitlines(), result.stderr


def run_as_file(check: str, path: Path) -> tuple[int, str]:
    """Started by its file name from the GDS's own folder, outside the repository."""
    script = ROOT / "buswell" / "checks" / f"{check}.py"
    result = subprocess.run([sys.executable, str(script), str(path)], cwd=Path(path).parent,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout


def no_verdict(check: str, out: list[str], err: str) -> bool:
    return out == [] and err.startswith(f"{PROGRAMS[check]}: error:")
