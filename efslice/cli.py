"""The efslice command."""

import argparse
import sys
from pathlib import Path

from efslice.files import ROOT, write_atomic
from efslice.spec import SpecError, load_cell
from efslice.template import TemplateError

CELLS = ROOT / "cells"
TT_LIBERTY = ROOT / "lib" / "efslice__tt_025C_1v80.lib"


def cell_spec(short):
    return load_cell(CELLS / short / "spec.toml")


# Subcommands

def run_netlist(arguments):
    from efslice.netlist import write_cdl
    from efslice.sizing import sized_cell

    sized = sized_cell(arguments.cell)
    spec = sized.spec
    out = arguments.out or CELLS / spec.short / f"{spec.name}.cdl"
    write_atomic(out, write_cdl(sized))
    print(f"wrote {out}")


def run_verilog(arguments):
    from efslice.verilog import specify_delays, write_verilog

    spec = cell_spec(arguments.cell)
    delays = specify_delays(arguments.liberty or TT_LIBERTY, spec)
    out = arguments.out or CELLS / spec.short / f"{spec.name}.v"
    write_atomic(out, write_verilog(spec, delays))
    print(f"wrote {out}")


def load_layout(short):
    """Import cells/SHORT/layout.py, the cell's own laygo2 script."""
    import importlib.util

    path = CELLS / short / "layout.py"
    if not path.is_file():
        raise OSError(f"{path}: no layout script")
    module_spec = importlib.util.spec_from_file_location(f"efslice_cell_{short}", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


def build_cell(short, gds_folder, views_folder, liberty=None):
    """Every view of one cell, each written apart: CDL from the spec, Verilog from the spec and the tt
    Liberty, GDS from the script, LEF from the GDS."""
    from efslice.lef import write_lef
    from efslice.netlist import write_cdl
    from efslice.pin_access import check_lef as check_access
    from efslice.pin_grid import check_lef
    from efslice.sizing import sized_cell
    from efslice.verilog import specify_delays, write_verilog

    sized = sized_cell(short)
    spec = sized.spec
    delays = specify_delays(liberty or TT_LIBERTY, spec)
    views = {}

    views["cdl"] = views_folder / f"{spec.name}.cdl"
    write_atomic(views["cdl"], write_cdl(sized))
    views["v"] = views_folder / f"{spec.name}.v"
    write_atomic(views["v"], write_verilog(spec, delays))

    gds = gds_folder / f"{spec.name}.gds"
    load_layout(short).build(sized).write_gds(gds)
    views["lef"] = views_folder / f"{spec.name}.lef"
    write_atomic(views["lef"], write_lef(gds, spec.ports, spec.inputs, [spec.output]))
    check_lef(views["lef"], sized.template)
    check_access(views["lef"], sized.template)
    return spec, views


def run_layout(arguments):
    from efslice.sizing import sized_cell

    if arguments.out and len(arguments.cells) > 1:
        raise ValueError("--out takes one cell")
    for short in arguments.cells:
        sized = sized_cell(short)
        out = arguments.out or Path("build/gds") / f"{sized.spec.name}.gds"
        load_layout(short).build(sized).write_gds(out)
        print(f"wrote {out}")


def run_lef(arguments):
    from efslice.lef import write_lef

    spec = cell_spec(arguments.cell)
    gds = arguments.gds or Path("build/gds") / f"{spec.name}.gds"
    out = arguments.out or CELLS / spec.short / f"{spec.name}.lef"
    write_atomic(out, write_lef(gds, spec.ports, spec.inputs, [spec.output]))
    print(f"wrote {out}")


def run_build(arguments):
    for short in arguments.cells:
        spec, views = build_cell(short, arguments.gds, arguments.views, arguments.liberty)
        for kind, path in views.items():
            if arguments.update:
                target = CELLS / short / path.name
                write_atomic(target, path.read_text())
                print(f"wrote {target}")
            else:
                print(f"wrote {path}")


def build_parser():
    parser = argparse.ArgumentParser(prog="efslice")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write a cell's CDL schematic")
    netlist.add_argument("cell", help="cell folder under cells/, e.g. nand3_2")
    netlist.add_argument("--out", type=Path, help="default: cells/CELL/NAME.cdl")
    netlist.set_defaults(run=run_netlist)

    verilog = commands.add_parser("verilog", help="write a cell's Verilog model with its path delays")
    verilog.add_argument("cell", help="cell folder under cells/, e.g. nand3_2")
    verilog.add_argument("--out", type=Path, help="default: cells/CELL/NAME.v")
    verilog.add_argument("--liberty", type=Path, help="Liberty for the path delays (default: lib/efslice__tt_025C_1v80.lib)")
    verilog.set_defaults(run=run_verilog)

    layout = commands.add_parser("layout", help="draw cells' GDS with their layout scripts")
    layout.add_argument("cells", nargs="+", help="cell folders under cells/, e.g. nand3_2")
    layout.add_argument("--out", type=Path, help="default: build/gds/NAME.gds")
    layout.set_defaults(run=run_layout)

    lef = commands.add_parser("lef", help="write a cell's LEF abstract from its GDS")
    lef.add_argument("cell", help="cell folder under cells/, e.g. nand3_2")
    lef.add_argument("--gds", type=Path, help="default: build/gds/NAME.gds")
    lef.add_argument("--out", type=Path, help="default: cells/CELL/NAME.lef")
    lef.set_defaults(run=run_lef)

    build = commands.add_parser("build", help="every view of the given cells")
    build.add_argument("cells", nargs="+", help="cell folders under cells/")
    build.add_argument("--gds", type=Path, default=Path("build/gds"))
    build.add_argument("--views", type=Path, default=Path("build/views"))
    build.add_argument("--update", action="store_true", help="also copy the views into cells/CELL/")
    build.add_argument("--liberty", type=Path, help="Liberty for the path delays (default: lib/efslice__tt_025C_1v80.lib)")
    build.set_defaults(run=run_build)

    characterise = commands.add_parser("characterise", add_help=False,
                                       help="Liberty at each corner from ngspice (see efslice characterise --help)")
    characterise.add_argument("options", nargs=argparse.REMAINDER)
    characterise.set_defaults(run=None)

    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    # the characteriser keeps its own options
    if argv[:1] == ["characterise"]:
        from efslice.characterise import main as characterise

        return characterise(argv[1:])
    arguments = build_parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (SpecError, TemplateError, ValueError, OSError) as error:
        print(f"efslice {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
