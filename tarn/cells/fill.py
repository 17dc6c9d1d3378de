# ==============================================================================
# tarn/cells/fill.py : tl_fill_1, one-site filler
# ==============================================================================

from tarn.library import Assembly

NAME = "tl_fill_1"
SITES = 1

FUNCTION = {}
PINS = {}
ATTRIBUTES = {"is_filler_cell": "true"}


def build(layout):
    top = layout.create_cell(NAME)
    cells = Assembly(layout, top)
    cells.place("FillCell", {"sites": SITES}, flatten=True)
    return cells.finish()
