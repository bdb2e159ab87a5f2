"""Equivalence of dp8's structural netlist with rtl/dp8.v, proved by Yosys before placement."""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from ..files import ROOT

PROVEN = "Equivalence successfully proven!"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class ProofError(RuntimeError):
    pass


def script(rtl, netlist, models, liberty):
    # Registers pair up by name (a_q, b_q, c_q, sel_q, eq, zero), so equiv_induct needs no initial state.
    lines = [f"read_verilog {rtl}",
             "prep -top dp8",
             "rename dp8 gold",
             "design -stash gold",
             "",
             f"read_liberty -ignore_miss_func {liberty}"]
    lines += [f"read_verilog {model}" for model in models]
    lines += [f"read_verilog {netlist}",
              "hierarchy -check -top dp8",
              "flatten",
              "opt_clean",
              "rename dp8 gate",
              "design -stash gate",
              "",
              "design -copy-from gold -as gold gold",
              "design -copy-from gate -as gate gate",
              "equiv_make gold gate equiv",
              "hierarchy -top equiv",
              "equiv_simple -seq 2",
              "equiv_induct -seq 2",
              "equiv_status -assert",
              ""]
    return "\n".join(lines)


def prove(rtl, netlist, models, folder, liberty=None, yosys="yosys"):
    """Run the proof in `folder`; return the log's summary line, or raise ProofError."""
    rtl, netlist = Path(rtl), Path(netlist)
    models = [Path(model) for model in models]
    if liberty is None:
        if not os.environ.get("PDK_ROOT"):
            raise ProofError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
        liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    liberty = Path(liberty)
    if not models:
        raise ProofError("no cell models given")
    for path in (rtl, netlist, liberty, *models):
        if not path.is_file():
            raise ProofError(f"{path}: no such file")
    if shutil.which(yosys) is None:
        raise ProofError(f"{yosys}: not found on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "proof.ys").write_text(
        script(rtl.resolve(), netlist.resolve(), [model.resolve() for model in models], liberty.resolve()),
        encoding="utf-8")
    log = folder / "proof.log"
    log.unlink(missing_ok=True)
    result = subprocess.run([yosys, "-q", "-l", "proof.log", "proof.ys"], cwd=folder,
                            capture_output=True, text=True)
    text = log.read_text(encoding="utf-8", errors="replace") if log.is_file() else ""
    if result.returncode != 0 or PROVEN not in text:
        reason = [line.strip() for line in (result.stderr + result.stdout).splitlines() if "ERROR" in line]
        raise ProofError(f"{netlist} is not proved equal to {rtl}: "
                         f"{reason[0] if reason else f'yosys exit {result.returncode}, no proof in the log'}")
    found = [line.strip() for line in text.splitlines() if "are proven and" in line]
    return found[-1] if found else PROVEN


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efslice.datapath.proof",
                                     description="prove dp8's netlist equal to its RTL")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "dp8.v")
    parser.add_argument("--models", type=Path, nargs="+",
                        default=sorted((ROOT / "cells").glob("*/efslice__*.v")))
    parser.add_argument("--folder", type=Path, default=Path("build/dp8/proof"))
    arguments = parser.parse_args(argv)
    try:
        summary = prove(arguments.rtl, arguments.netlist, arguments.models, arguments.folder)
    except ProofError as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    print(f"proof: {arguments.netlist} equals {arguments.rtl} ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
