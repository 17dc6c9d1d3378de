# ==============================================================================
# tests/cases/mux4_five_probe.py : MUX4 built at TARN_TRACKS height
# ==============================================================================

import json
import sys
from pathlib import Path

import klayout.db as db

from tarn import layers
from tarn.build import build_cell, write
from tarn.cells import mux4
from tarn.template import TEMPLATE


def region(layout, pair):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pair))).merged()


def um(value, layout):
    return round(value * layout.dbu, 3)


folder = Path(sys.argv[1])
layout = build_cell(mux4.NAME)
write(layout, folder / f"{mux4.NAME}.gds")
box = region(layout, layers.BOUNDARY).bbox()
gates = region(layout, layers.ACTIV) & region(layout, layers.GATPOLY)
nwell = region(layout, layers.NWELL)


# Gate width across the row and length along it, in um
def sizes(found):
    return sorted([um(polygon.bbox().height(), layout), um(polygon.bbox().width(), layout)]
                  for polygon in found.each())


print(json.dumps({
    "tracks": TEMPLATE.tracks, "height": TEMPLATE.height, "sites": mux4.SITES,
    "width": um(box.width(), layout), "cell_height": um(box.height(), layout),
    "n_gates": sizes(gates - nwell), "p_gates": sizes(gates & nwell),
    "devices": [[row, gate, sorted(pair), width] for row, gate, pair, width in mux4.five_devices()],
}))
