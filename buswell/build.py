# ==================================================================================================
# build.py
# Builds the GDS, SPICE and LEF of every cell
# ==================================================================================================
from __future__ import annotations

import argparse
import sys

from . import catalog
from .params import ParamError
from .tech import TechError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m buswell.build",
                                     description="Builds the GDS, SPICE and LEF of every cell.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--views", default="build/views")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    names = args.cells or list(catalog.cells())
    unknown = [name for name in names if name not in catalog.cells()]
    if unknown:
        print(f"buswell.build: no such cell: {' '.join(unknown)}", file=sys.stderr)
        return 2

    try:
        for name in names:
            cell = catalog.build(name)
            cell.write(args.gds, args.views)
            width, height = cell.size()
            print(f"{name}: {width:.3f} x {height:.3f} um, pins {' '.join(cell.pin_names)}")
    except (ParamError, TechError) as err:
        print(f"buswell.build: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
