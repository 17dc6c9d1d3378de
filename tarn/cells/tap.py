# ==============================================================================
# tarn/cells/tap.py : tl_tap_1, well and substrate ties
# ==============================================================================

from tarn.library import Assembly

NAME = "tl_tap_1"
SITES = 2

FUNCTION = {}
PINS = {}


def build(layout):
    top = layout.create_cell(NAME)
    cells = Assembly(layout, top)
    cells.place("TapCell", {"sites": SITES}, flatten=True)
    return cells.finish()
