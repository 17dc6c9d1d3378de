# ==============================================================================
# tarn/gdsmerge.py : one library GDS with unique subcell names
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db


class MergeError(ValueError):
    pass


def read_cell(path, name):
    """The layout of one cell's GDS, whose only top cell must be the cell itself."""
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: layout of {name} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MergeError(f"{path}: cannot be read as GDS ({error})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        found = ", ".join(tops) or "none"
        raise MergeError(f"{path}: the top cell must be {name} alone, found {found}")
    return layout


def clashing_names(layouts):
    """Subcell names that another file uses too, as a subcell or as its top."""
    users = {}
    for name, layout in layouts.items():
        for cell in layout.each_cell():
            users.setdefault(cell.name, set()).add(name)
    return {cell for cell, owners in users.items() if len(owners) > 1}


def rename_subcells(layouts, clashing):
    """Gives each clashing subcell its top cell's name as a prefix."""
    taken = {cell.name for layout in layouts.values() for cell in layout.each_cell()}
    renamed = []
    for name, layout in layouts.items():
        for cell in list(layout.each_cell()):
            if cell.name == name or cell.name not in clashing:
                continue
            new = f"{name}__{cell.name}"
            count = 1
            while new in taken:
                count += 1
                new = f"{name}__{cell.name}_{count}"
            taken.add(new)
            renamed.append((name, cell.name, new))
            cell.name = new
    return renamed


def merge(cells):
    """Merges {cell: GDS path} into one layout and lists the renamed subcells."""
    if not cells:
        raise MergeError("no cell to merge")
    layouts = {name: read_cell(path, name) for name, path in cells.items()}
    units = {round(layout.dbu, 9) for layout in layouts.values()}
    if len(units) > 1:
        raise MergeError(f"the layouts have different database units: {', '.join(f'{unit:g}' for unit in sorted(units))} um")

    renamed = rename_subcells(layouts, clashing_names(layouts))

    merged = db.Layout()
    merged.dbu = units.pop()
    for name, layout in layouts.items():
        merged.create_cell(name).copy_tree(layout.cell(name))

    names = [cell.name for cell in merged.each_cell()]
    twins = sorted({name for name in names if names.count(name) > 1})
    strange = sorted(set(names) - {cell.name for layout in layouts.values() for cell in layout.each_cell()})
    if twins or strange:
        raise MergeError(f"the merged layout has cells named twice ({', '.join(twins) or 'none'}) "
                         f"or renamed by KLayout ({', '.join(strange) or 'none'})")
    return merged, renamed


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tarn.gdsmerge",
                                     description="Merge the cells' GDS files into one with unique subcell names.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of NAME.gds layouts")
    parser.add_argument("--out", type=Path, required=True, help="merged GDS file")
    parser.add_argument("cells", nargs="+", help="cells to merge")
    args = parser.parse_args(argv)
    try:
        layout, renamed = merge({name: args.gds / f"{name}.gds" for name in args.cells})
    except MergeError as error:
        print(f"gdsmerge: {error}", file=sys.stderr)
        return 1
    write(layout, args.out)
    for top, old, new in renamed:
        print(f"gdsmerge: {top}: subcell {old} renamed {new}")
    print(f"gdsmerge: {args.out}: {len(args.cells)} cells, {len(renamed)} subcells renamed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
