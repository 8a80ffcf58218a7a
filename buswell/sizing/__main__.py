# ==================================================================================================
# __main__.py
# make sizes: sizes.toml and doc/sizing.rst
# ==================================================================================================
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..params import ParamError
from ..tech import TechError
from .design import size
from .render import render_doc, render_toml
from .twopath import SizingError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m buswell.sizing",
                                     description="Sizes the npath_mixer block from its model.")
    parser.add_argument("--toml", required=True, help="sizes.toml to write")
    parser.add_argument("--doc", required=True, help="datasheet to write")
    parser.add_argument("--run", required=True, help="folder of the ngspice runs")
    args = parser.parse_args(argv)

    try:
        result = size(Path(args.run))
    except (SizingError, TechError, ParamError) as err:
        print(f"buswell.sizing: {err}", file=sys.stderr)
        return 2
    Path(args.toml).parent.mkdir(parents=True, exist_ok=True)
    Path(args.toml).write_text(render_toml(result))
    Path(args.doc).write_text(render_doc(result))
    s = result.sizes
    print(f"sizes: switch {s.fingers} x {s.finger_w:.2f} x {s.length:.2f} um, banks "
          f"{s.units_to_vss} + {s.units_between} units of {s.unit_side:.2f} um, rppd "
          f"{s.rppd_w:.2f} x {s.rppd_l:.1f} um, LO budget {s.lo_budget_ff:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
