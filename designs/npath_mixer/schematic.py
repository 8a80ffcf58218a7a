# ==================================================================================================
# schematic.py
# Renders the npath_mixer schematic from sizes.toml
# ==================================================================================================
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import jinja2

from buswell import catalog
from buswell.params import ParamError
from buswell.sizing.render import read_sizes
from buswell.sizing.twopath import SizingError

HERE     = Path(__file__).resolve().parent
PINS     = ("RF", "BBP", "BBN", "LOP", "LON", "PD", "VDD", "VSS")
SWITCH   = "switch_pair_mixer"
CHAINS   = "lo_buffer_typ"


def number(value: float) -> str:
    return f"{value:g}"


def render() -> str:
    sizes = read_sizes(catalog.SIZES)
    cells = [catalog.build(name).spice() for name in (SWITCH, CHAINS)]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("npath_mixer.spice.j2").render(
        cells=cells, pins=PINS, switch=SWITCH, chains=CHAINS,
        units_to_vss=sizes.units_to_vss, units_between=sizes.units_between,
        side=number(sizes.unit_side), rppd_w=number(sizes.rppd_w), rppd_l=number(sizes.rppd_l))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="designs/npath_mixer/schematic.py",
                                     description="Renders views/npath_mixer.spice from sizes.toml.")
    parser.add_argument("--views", type=Path, default=Path("build/views"))
    args = parser.parse_args(argv)
    try:
        text = render()
    except (ParamError, SizingError) as err:
        print(f"schematic: {err}", file=sys.stderr)
        return 2
    args.views.mkdir(parents=True, exist_ok=True)
    (args.views / "npath_mixer.spice").write_text(text)
    print(f"npath_mixer: schematic, pins {' '.join(PINS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
