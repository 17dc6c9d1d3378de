# ==============================================================================
# tests/cases/cfglat_five_probe.py : latch and tap built at TARN_TRACKS height
# ==============================================================================

import json
import sys
from pathlib import Path

import klayout.db as db

from tarn import layers
from tarn.build import build_cell, write
from tarn.cells import cfglat
from tarn.template import TEMPLATE


def region(layout, pair):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pair))).merged()


def um2(value, layout):
    return round(value * layout.dbu * layout.dbu, 6)


folder = Path(sys.argv[1])
found = {"tracks": TEMPLATE.tracks, "height": TEMPLATE.height, "sites": cfglat.SITES, "cells": {}}
for name in ("tl_cfglat_1", "tl_tap_1"):
    layout = build_cell(name)
    write(layout, folder / f"{name}.gds")
    box = region(layout, layers.BOUNDARY).bbox()
    gates = region(layout, layers.ACTIV) & region(layout, layers.GATPOLY)
    nwell = region(layout, layers.NWELL)
    found["cells"][name] = {
        "width": round(box.width() * layout.dbu, 3), "height": round(box.height() * layout.dbu, 3),
        "n_gates": (gates - nwell).count(), "p_gates": (gates & nwell).count(),
        "psd_areas": sorted(um2(polygon.area(), layout) for polygon in region(layout, layers.PSD).each()),
    }
parameters = (cfglat.five_spaced_pair() if TEMPLATE.tracks == cfglat.FIVE_TRACKS else cfglat.spaced_pair())[0]
found["pair"] = {"n_nets": parameters["n_nets"], "p_nets": parameters["p_nets"]}
found["placement"] = [[row, slot.device.name, slot.device.gate, slot.left, slot.right, slot.device.width]
                      for column in cfglat.five_placement() for row, slot in (("n", column.n), ("p", column.p))]
print(json.dumps(found))
