"""GDS of a routed DEF, with every placed cell taken from its own GDS."""
import argparse
import sys
from pathlib import Path

from .pitch import DefError, read_def


class StreamError(Exception):
    pass


def gds_cells(paths, db):
    """{cell name: GDS file} of every cell that the GDS files hold."""
    found = {}
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as problem:
            raise StreamError(f"{path}: cannot be read ({problem})") from None
        for cell in layout.each_cell():
            found.setdefault(cell.name, path)
    return found


def stream(def_path, gds_path, lefs, gds, layer_map):
    """Write gds_path from def_path and return the count of placed instances."""
    import klayout.db as db

    for path in [def_path, layer_map, *lefs, *gds]:
        if not Path(path).is_file():
            raise StreamError(f"{path}: no such file")
    try:
        design = read_def(Path(def_path).read_text(encoding="utf-8"))
    except DefError as problem:
        raise StreamError("\n".join(f"{def_path}: {fault}" for fault in problem.args[0])) from None

    # KLayout puts a macro's LEF outline in place of any cell that the GDS files lack, and that
    # would pass unseen until sign-off, so every master must be found first.
    held = gds_cells(gds, db)
    missing = sorted({component.master for component in design.components} - held.keys())
    if missing:
        raise StreamError(f"{def_path}: no GDS holds {', '.join(missing)}")
    unplaced = [component.name for component in design.components if not component.placed]
    if unplaced:
        raise StreamError(f"{def_path}: not placed: {', '.join(unplaced)}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.map_file = str(Path(layer_map).resolve())
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds]
    layout = db.Layout()
    layout.read(str(def_path), options)

    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: {len(tops)} top cells after reading, not one")
    placed = sum(1 for _ in tops[0].each_inst() if layout.cell(_.cell_index).name in held)
    if placed != len(design.components):
        raise StreamError(f"{def_path}: {placed} of {len(design.components)} components came from their GDS")
    layout.write(str(gds_path))
    return placed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efslice.datapath.stream",
                                     description="Stream a routed DEF to GDS with KLayout, merging each cell's GDS.")
    parser.add_argument("def_file", metavar="DEF")
    parser.add_argument("gds_file", metavar="GDS")
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the cell LEFs")
    parser.add_argument("--gds", nargs="+", required=True, help="GDS files of every placed cell")
    parser.add_argument("--map", required=True, help="KLayout LEF/DEF layer map")
    arguments = parser.parse_args(argv)
    try:
        placed = stream(arguments.def_file, arguments.gds_file, arguments.lef, arguments.gds, arguments.map)
    except StreamError as problem:
        for line in str(problem).splitlines():
            print(f"stream: {line}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.gds_file}: {placed} instances from their GDS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
