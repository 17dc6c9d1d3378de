# ==============================================================================
# tarn/library.py : TarnLattice KLayout library and PCell placement
# ==============================================================================

import klayout.db as db

from tarn import pcells

NAME = "TarnLattice"


class TarnLattice(db.Library):
    """The library's PCells, for scripts and the KLayout editor."""

    def __init__(self):
        super().__init__()
        self.description = "tarn-lattice PCells for IHP SG13G2"
        for name, declaration in pcells.PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(NAME)


def library():
    found = db.Library.library_by_name(NAME)
    return found if found is not None else TarnLattice()


def check(name, parameters):
    """Raises the PCell's own error, which KLayout would only log."""
    if name == "MosStack":
        return pcells.mos_stack(**parameters)
    if name == "EulerPair":
        return pcells.euler_pair(**parameters)
    if name == "PinStrap":
        return pcells.pin_strap(**parameters)
    if name in ("RowFrame", "TapCell", "FillCell"):
        return pcells.frame_width(parameters.get("sites", 1))
    raise pcells.PCellError(f"no PCell named {name}")


def check_height(name, *tracks):
    """Refuses a template height at which a cell has no drawing."""
    if pcells.TEMPLATE.tracks not in tracks:
        heights = " and ".join(str(count) for count in tracks)
        raise pcells.PCellError(f"{name} is drawn at {heights} tracks, not at {pcells.TEMPLATE.tracks}")


class Assembly:
    """Places library PCells in one top cell under names unique to it."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.count = 0
        self.lib = library()

    def place(self, name, parameters, x=0.0, y=0.0, flatten=False, mirror=False):
        result = check(name, parameters)
        pcell = self.lib.layout().pcell_id(name)
        proxy = self.layout.add_pcell_variant(self.lib, pcell, parameters)
        static = self.layout.convert_cell_to_static(proxy)
        self.count += 1
        self.layout.rename_cell(static, f"{self.top.name}_{name}_{self.count}")
        trans = db.DCplxTrans(1, 0, mirror, x, y)
        instance = self.top.insert(db.DCellInstArray(static, trans))
        if flatten:
            instance.flatten()
        return result

    def finish(self):
        """Drops the library proxies and the cells that were flattened away."""
        for cell in list(self.layout.top_cells()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.prune_cell(cell.cell_index(), -1)
        self.layout.cleanup()
        return self.top
