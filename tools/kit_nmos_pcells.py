# ==================================================================================================
# kit_nmos_pcells.py
# KLayout script drawing the kit's nmos PCells
# ==================================================================================================
# Run by tools/bench_draw.py as klayout -zz -rd sizes=4x1.0,8x1.0 -rd out=FILE -r kit_nmos_pcells.py,
# with KLAYOUT_PATH on the kit's libs.tech/klayout so that its autorun macro registers SG13_dev.
import sys
import time

import pya

LIBRARY = "SG13_dev"
LENGTH  = "0.13u"
GAP     = 2.0  # um between neighbouring devices in the top cell


def fail(message: str) -> None:
    # KLayout drops the text of sys.exit("...") and returns 0, so the message is printed here and
    # the code given as a number.
    print(f"kit_nmos_pcells: {message}", file=sys.stderr)
    sys.exit(2)


start = time.perf_counter()

# arguments
text, out = globals().get("sizes"), globals().get("out")
if not text or not out:
    fail("needs -rd sizes=FINGERSxWIDTH,... and -rd out=FILE")
try:
    sizes = [(int(fingers), float(width)) for fingers, width in (item.split("x") for item in text.split(","))]
except ValueError:
    fail(f"sizes {text!r}: must be FINGERSxWIDTH,... (4x1.0,8x1.5)")
if LIBRARY not in pya.Library.library_names():
    fail(f"KLayout has no {LIBRARY} library. KLAYOUT_PATH must hold the kit's libs.tech/klayout, "
         "whose autorun macro registers it")

# devices
layout = pya.Layout()
top = layout.create_cell("sg13_dev_nmos")
x = 0.0
for fingers, width in sizes:
    params = {"w": f"{fingers * width:.3f}u", "l": LENGTH, "ng": str(fingers)}
    cell = layout.create_cell("nmos", LIBRARY, params)
    if cell is None:
        fail(f"{LIBRARY} has no nmos PCell")

    # The kit's PCell wrapper prints an error and gives an empty cell instead of raising.
    box = cell.dbbox()
    if box.empty():
        fail(f"nmos {params} drew nothing (the kit's error is printed above)")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x - box.left, 0))))
    x += box.width() + GAP
drawn = time.perf_counter()

layout.write(out)
written = time.perf_counter()
print(f"bench drawing {drawn - start:.6f} writing {written - drawn:.6f}")
