# ==================================================================================================
# tonerun.py
# Runs a tone deck and reads its record
# ==================================================================================================
from __future__ import annotations

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
ERROR  = re.compile(r"^(Error|.*error:)", re.M | re.I)
HEADER = ["time", "vbb"]

# The tran bench's post-processing, loaded from its file. It is registered in sys.modules before
# it runs because dataclasses look the module up by name.
_spec = importlib.util.spec_from_file_location("npath_tones", ROOT / "benches" / "npath_mixer" / "tones.py")
tones = sys.modules.get(_spec.name)
if tones is None:
    tones = importlib.util.module_from_spec(_spec)
    sys.modules[_spec.name] = tones
    _spec.loader.exec_module(tones)


class RunError(RuntimeError):
    pass


# Deck ---------------------------------------------------------------------------------------------
def substitute(text: str, **params: float) -> str:
    """The deck with each named .param line set to its value."""
    for name, value in params.items():
        line = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+\s*$", re.M | re.I)
        text, count = line.subn(lambda m: f"{m.group(1)}{value!r}", text)
        if count != 1:
            raise RunError(f".param {name} is set on {count} lines of the deck, not one")
    return text


def run_deck(deck: Path, folder: Path, record: str = "vbb.txt", header=HEADER, **params: float):
    """The columns of the record that the deck writes. One ngspice run on one thread, in its own
    folder, which must not hold a record already."""
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / record
    if output.exists():
        raise RunError(f"{output} is there before the run")
    (folder / "run.sp").write_text(substitute(Path(deck).read_text(), **params))

    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode or ERROR.search(log):
        raise RunError(f"ngspice failed on {deck} in {folder}:\n{log[-2000:]}")
    return tones.read_record(output, header)
