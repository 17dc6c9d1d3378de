# ==============================================================================
# tarn/drawing.py : rectangle drawing in micrometres on kit layers
# ==============================================================================

import klayout.db as db

from tarn import layers
from tarn.layers import DBU


def dbu(value):
    return int(round(value / DBU))


class Drawing:
    """Draws on one cell, in um, by kit layer pairs such as layers.METAL1."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {pair}: ({x0}, {y0}) to ({x1}, {y1})")
        self.cell.shapes(self.layer(pair)).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def square(self, pair, x, y, size):
        half = size / 2
        self.box(pair, x - half, y - half, x + half, y + half)

    def label(self, pair, text, x, y):
        self.cell.shapes(self.layer(pair)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def pin(self, metal, pin, text_layer, net, x0, y0, x1, y1):
        self.box(metal, x0, y0, x1, y1)
        self.box(pin, x0, y0, x1, y1)
        self.label(text_layer, net, (x0 + x1) / 2, (y0 + y1) / 2)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    for pair in (layers.ACTIV, layers.GATPOLY, layers.CONT, layers.METAL1, layers.METAL1_PIN,
                 layers.METAL1_TXT, layers.VIA1, layers.METAL2, layers.METAL2_PIN,
                 layers.METAL2_TXT, layers.PSD, layers.NWELL, layers.DIGIBND, layers.BOUNDARY):
        layout.layer(*pair)
    return layout
