# ==============================================================================
# tarn/build.py : writes the layout of every cell from the PCells
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from tarn.cells import ASSEMBLIES
from tarn.drawing import new_layout


def build_cell(name):
    if name not in ASSEMBLIES:
        raise SystemExit(f"build: no cell named {name}; known: {', '.join(sorted(ASSEMBLIES))}")
    layout = new_layout()
    ASSEMBLIES[name](layout)
    return layout


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the library's layouts as GDS.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build/gds", help="folder for NAME.gds")
    args = parser.parse_args(argv)
    for name in args.cells or sorted(ASSEMBLIES):
        path = Path(args.out) / f"{name}.gds"
        write(build_cell(name), path)
        print(f"build: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
