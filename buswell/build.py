"""Builds every cell of the catalog: GDS into --gds, SPICE and LEF into --views.

    python -m buswell.build --gds build/gds --views build/views [CELL ...]
"""
from __future__ import annotations

import argparse
import sys

from . import catalog
from .params import ParamError
from .tech import TechError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m buswell.build", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default="build/gds")
    ap.add_argument("--views", default="build/views")
    ap.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = ap.parse_args(argv)
    names = args.cells or list(catalog.cells())
    unknown = [n for n in names if n not in catalog.cells()]
    if unknown:
        print(f"buswell.build: no such cell: {' '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        for name in names:
            cell = catalog.build(name)
            cell.write(args.gds, args.views)
            w, h = cell.size()
            print(f"{name}: {w:.3f} x {h:.3f} um, pins {' '.join(cell.pin_names)}")
    except (ParamError, TechError) as err:
        print(f"buswell.build: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
