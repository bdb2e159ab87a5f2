"""MACRO sizes from LEF files, for the slice generator and the pitch checker."""
import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

# the kit's cell LEF in FLOW_HOME's platform, which the placement script reads too
PLATFORM = "platforms/sky130hd"
KIT_LEF = "lef/sky130_fd_sc_hd_merged.lef"
MACRO_LINE = re.compile(r"^MACRO\s+(\S+)$")
SIZE_LINE = re.compile(r"^SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;$")


class LefError(ValueError):
    """Every fault of one LEF file, each naming the file."""

    def __init__(self, faults):
        super().__init__("\n".join(faults))
        self.faults = list(faults)


@dataclass(frozen=True)
class Size:
    width: Decimal
    height: Decimal


def kit_lef(flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise LefError(["FLOW_HOME is not set, so the kit's cell LEF cannot be found"])
    return Path(flow_home) / PLATFORM / KIT_LEF


def read_sizes(path):
    """{macro: Size} in um for every MACRO of a LEF file."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise LefError([f"{path}: cannot be read ({problem})"]) from None

    faults = []
    sizes = {}
    macro, start, found = None, 0, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        keyword = line.split()[0]

        if keyword == "MACRO":
            if macro is not None:
                faults.append(f"line {start}: MACRO {macro} has no END {macro}")
            match = MACRO_LINE.match(line)
            if not match:
                faults.append(f"line {number}: cannot read macro: {line}")
                macro = None
                continue
            macro, start, found = match.group(1), number, []
            if macro in sizes:
                faults.append(f"line {number}: a second MACRO {macro}")

        # Outside a macro nothing else is read. The SITE blocks there have a SIZE of their own.
        elif macro is None:
            continue
        elif line == f"END {macro}":
            if len(found) != 1:
                faults.append(f"line {start}: MACRO {macro} has {len(found)} SIZE lines")
            else:
                sizes[macro] = found[0]
            macro = None
        elif keyword == "SIZE":
            match = SIZE_LINE.match(line)
            if not match:
                faults.append(f"line {number}: cannot read size: {line}")
                found.append(None)
            else:
                found.append(Size(Decimal(match.group(1)), Decimal(match.group(2))))

    if macro is not None:
        faults.append(f"line {start}: MACRO {macro} has no END {macro}")
    if not sizes and not faults:
        faults.append("no MACRO")
    if faults:
        raise LefError([f"{path}: {fault}" for fault in faults])
    return sizes
