"""The efslice command."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from efslice.spec import SpecError, load_cell
from efslice.template import TemplateError

CELLS = Path("cells")


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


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
    from efslice.verilog import write_verilog

    spec = cell_spec(arguments.cell)
    out = arguments.out or CELLS / spec.short / f"{spec.name}.v"
    write_atomic(out, write_verilog(spec))
    print(f"wrote {out}")


def build_parser():
    parser = argparse.ArgumentParser(prog="efslice")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write a cell's CDL schematic")
    netlist.add_argument("cell", help="cell folder under cells/, e.g. nand3_2")
    netlist.add_argument("--out", type=Path, help="default: cells/CELL/NAME.cdl")
    netlist.set_defaults(run=run_netlist)

    verilog = commands.add_parser("verilog", help="write a cell's functional Verilog model")
    verilog.add_argument("cell", help="cell folder under cells/, e.g. nand3_2")
    verilog.add_argument("--out", type=Path, help="default: cells/CELL/NAME.v")
    verilog.set_defaults(run=run_verilog)

    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (SpecError, TemplateError, ValueError, OSError) as error:
        print(f"efslice {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
