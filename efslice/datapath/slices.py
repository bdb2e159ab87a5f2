"""The dp8 block as bit slices: columns, tree, registers and where the slices sit."""
import re
from dataclasses import dataclass, field, replace
from decimal import Decimal
from pathlib import Path

from efslice.files import ROOT
from efslice.spec import NAME_PREFIX

from .macro_size import kit_lef, read_sizes

BITS = 8
SITE_NM = 460
KIT_ROW_NM = 2720
DOUBLE_ROW_NM = 2 * KIT_ROW_NM
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
REGISTER = "sky130_fd_sc_hd__dfxtp_1"
TIE = "sky130_fd_sc_hd__conb_1"
TAP_REACH_NM = 14000

FLOW_CONFIG = ROOT / "flow" / "dp8" / "config.mk"
AREA_LINE = re.compile(r"^(?:export\s+)?(DIE_AREA|CORE_AREA)\b(.*)$")
AREA_VALUE = re.compile(r"^\s*\??=\s*(.*?)\s*$")
NUMBER = re.compile(r"^\d+(\.\d+)?$")

# slice 0's lower-left corner, in sites and double rows from the core origin
FIRST_SITE = 20
FIRST_DOUBLE_ROW = 2


@dataclass(frozen=True)
class Column:
    name: str
    master: str
    pins: dict = field(default_factory=dict)
    sites: int | None = None

    @property
    def physical(self):
        return self.master == TAP


# One bit, left to right. {i} is the bit. Each column is as wide as its master's LEF SIZE, which
# sized() reads, and every cell must lie within 14 um of a tap column. tapcell cannot see that the
# slices' taps serve the cells beside the block, so both outer columns are taps as well.
COLUMNS = (
    Column("left_tap", TAP),
    Column("select", "efslice__a22oi_2",
           {"A1": "a_q[{i}]", "A2": "sel_q", "B1": "b_q[{i}]", "B2": "sel_n", "Y": "y_n[{i}]"}),
    Column("tap", TAP),
    Column("invert", "efslice__inv_4", {"A": "y_n[{i}]", "Y": "y[{i}]"}),
    Column("nand", "efslice__nand3_2", {"A": "y[{i}]", "B": "c_q[{i}]", "C": "c_q[{i}]", "Y": "t[{i}]"}),
    Column("xnor", "efslice__o21ai_2", {"A1": "y[{i}]", "A2": "c_q[{i}]", "B1": "t[{i}]", "Y": "e[{i}]"}),
    Column("right_tap", TAP),
)


@dataclass(frozen=True)
class Gate:
    name: str
    master: str
    pins: dict


# Both eight-input ANDs: two NAND3 over bits 0-5, a NOR2, then a three-input NAND with bits 6 and 7
# and an inverter into the register. eq's third level is a21oai_2 with A1 held low, which is a NAND3
# of B1, B2 and C1, so that the block places every row cell of the library.
def tree(output, bit):
    return (
        Gate(f"{output}_nand_0", "efslice__nand3_2", {"A": bit(0), "B": bit(1), "C": bit(2), "Y": f"{output}_low[0]"}),
        Gate(f"{output}_nand_1", "efslice__nand3_2", {"A": bit(3), "B": bit(4), "C": bit(5), "Y": f"{output}_low[1]"}),
        Gate(f"{output}_nor", "efslice__nor2_2", {"A": f"{output}_low[0]", "B": f"{output}_low[1]", "Y": f"{output}_six"}),
    )


def gates():
    zero = tree("zero", lambda i: f"y_n[{i}]") + (
        Gate("zero_nand_2", "efslice__nand3_2", {"A": "zero_six", "B": "y_n[6]", "C": "y_n[7]", "Y": "zero_n"}),
        Gate("zero_invert", "efslice__inv_4", {"A": "zero_n", "Y": "zero_d"}),
    )
    equal = tree("eq", lambda i: f"e[{i}]") + (
        Gate("eq_nand_2", "efslice__a21oai_2", {"A1": "tie_low", "B1": "e[6]", "B2": "e[7]", "C1": "eq_six", "Y": "eq_n"}),
        Gate("eq_invert", "efslice__inv_4", {"A": "eq_n", "Y": "eq_d"}),
    )
    shared = (
        Gate("sel_invert", "efslice__inv_4", {"A": "sel_q", "Y": "sel_n"}),
        Gate("tie", TIE, {"LO": "tie_low"}),
    )
    return shared + zero + equal


def registers():
    """(instance, D, Q) of every kit register."""
    found = [(f"{bus}_reg_{i}", f"{bus}[{i}]", f"{bus}_q[{i}]") for bus in ("a", "b", "c") for i in range(BITS)]
    found.append(("sel_reg", "sel", "sel_q"))
    found += [("eq_reg", "eq_d", "eq"), ("zero_reg", "zero_d", "zero")]
    return found


class SliceError(ValueError):
    pass


# floorplan
def floorplan(path=None):
    """The flow config's die and core in nm, each as (left, bottom, right, top)."""
    path = Path(path) if path else FLOW_CONFIG
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise SliceError(f"{path}: cannot be read ({problem})") from None

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = AREA_LINE.match(line.strip())
        if not match:
            continue
        name, rest = match.groups()
        value = AREA_VALUE.match(rest)
        parts = value.group(1).split() if value else []
        if len(parts) != 4 or not all(NUMBER.match(part) for part in parts):
            raise SliceError(f"{path}:{number}: cannot read {name} as four lengths in um: {line.strip()}")
        if name in found:
            raise SliceError(f"{path}:{number}: a second {name}")
        nm = [Decimal(part) * 1000 for part in parts]
        if any(value != value.to_integral_value() for value in nm):
            raise SliceError(f"{path}:{number}: {name} is not in whole nm: {line.strip()}")
        found[name] = tuple(int(value) for value in nm)

    for name in ("DIE_AREA", "CORE_AREA"):
        if name not in found:
            raise SliceError(f"{path}: no {name}")
    die, core = found["DIE_AREA"], found["CORE_AREA"]
    if not (die[0] <= core[0] < core[2] <= die[2] and die[1] <= core[1] < core[3] <= die[3]):
        raise SliceError(f"{path}: CORE_AREA {core} nm does not lie inside DIE_AREA {die} nm")
    return die, core


# column widths
def cell_lef(master, cells):
    return Path(cells) / master.removeprefix(NAME_PREFIX) / f"{master}.lef"


def sized(columns=COLUMNS, cells=Path("cells"), kit=None):
    """The columns with their widths in sites, each from its master's LEF SIZE.

    Our cells come from cells/NAME/efslice__NAME.lef and must be one double row high, the kit's from
    its cell LEF (FLOW_HOME's, unless `kit` names another) and one kit row high.
    """
    read = {}
    found = []
    for column in columns:
        if column.master.startswith(NAME_PREFIX):
            path, height = cell_lef(column.master, cells), DOUBLE_ROW_NM
        else:
            path, height = Path(kit) if kit else kit_lef(), KIT_ROW_NM
        if path not in read:
            read[path] = read_sizes(path)
        size = read[path].get(column.master)
        if size is None:
            raise SliceError(f"{path}: no MACRO {column.master} for column {column.name}")

        width_nm, height_nm = size.width * 1000, size.height * 1000
        if height_nm != height:
            raise SliceError(f"{path}: {column.master} is {size.height} um high, not {Decimal(height) / 1000} um")
        if width_nm == 0:
            raise SliceError(f"{path}: {column.master} has no width")
        if width_nm % SITE_NM:
            raise SliceError(f"{path}: {column.master} is {size.width} um wide, not a whole number of "
                             f"{Decimal(SITE_NM) / 1000} um sites")
        found.append(replace(column, sites=int(width_nm // SITE_NM)))
    return tuple(found)


def widths(columns):
    for column in columns:
        if column.sites is None:
            raise SliceError(f"column {column.name} has no width (take the columns from sized())")
    return [column.sites for column in columns]


def column_sites(columns):
    """Each column's x in sites from the slice's left edge."""
    x, places = 0, {}
    for column, sites in zip(columns, widths(columns)):
        places[column.name] = x
        x += sites
    return places


def slice_width(columns):
    return sum(widths(columns))


# checks of a sized slice
def tap_reach(columns):
    """The farthest any cell edge of the slice lies from its nearest tap column, in nm."""
    starts = column_sites(columns)
    taps = [(starts[column.name], starts[column.name] + column.sites) for column in columns if column.physical]
    if not taps:
        raise SliceError("a slice needs a tap column")

    faults, reach = [], 0
    for column in columns:
        if column.physical:
            continue
        start, end = starts[column.name], starts[column.name] + column.sites
        distance = SITE_NM * min(left - start if start < left else max(end - right, 0) for left, right in taps)
        reach = max(reach, distance)
        if distance > TAP_REACH_NM:
            faults.append(f"column {column.name} ({column.master}) has its far edge {distance / 1000:.2f} um from "
                          f"the nearest tap column, past {TAP_REACH_NM / 1000:g} um")
    if faults:
        raise SliceError("\n".join(faults))
    return reach


def block_corners(columns):
    """Lower-left and upper-right corners of the slice block in nm."""
    _, core = floorplan()
    left = core[0] + FIRST_SITE * SITE_NM
    bottom = core[1] + FIRST_DOUBLE_ROW * DOUBLE_ROW_NM
    return (left, bottom), (left + slice_width(columns) * SITE_NM, bottom + BITS * DOUBLE_ROW_NM)


def check_core(columns):
    """Fail when any slice leaves the core, or comes closer to its left or right edge than a tap's width,
    where tapcell puts its end caps."""
    _, core = floorplan()
    (left, bottom), (right, top) = block_corners(columns)
    taps = [column.sites for column in columns if column.physical]
    clear = max(taps, default=1) * SITE_NM
    faults = []
    if left < core[0] + clear:
        faults.append(f"the slices start at x {left / 1000:g} um, less than a tap's {clear / 1000:g} um right of "
                      f"the core's edge at {core[0] / 1000:g} um")
    if right > core[2] - clear:
        faults.append(f"the slices, {slice_width(columns)} sites wide, end at x {right / 1000:g} um, less than a "
                      f"tap's {clear / 1000:g} um left of the core's edge at {core[2] / 1000:g} um")
    if bottom < core[1]:
        faults.append(f"slice 0 starts at y {bottom / 1000:g} um, below the core's edge at {core[1] / 1000:g} um")
    if top > core[3]:
        faults.append(f"slice {BITS - 1} ends at y {top / 1000:g} um, above the core's edge at "
                      f"{core[3] / 1000:g} um")
    if faults:
        raise SliceError("\n".join(faults))


def check(columns):
    """Every fault of a sized slice against its tap column and the core, in one SliceError."""
    faults = []
    for step in (tap_reach, check_core):
        try:
            step(columns)
        except SliceError as error:
            faults.append(str(error))
    if faults:
        raise SliceError("\n".join(faults))


@dataclass(frozen=True)
class Placement:
    name: str
    master: str
    x: int
    y: int
    orientation: str


def placements(slice_index, columns):
    """Lower-left corner in nm of every instance of one slice, the tap column as a kit tap in each row."""
    (left, bottom), _ = block_corners(columns)
    bottom += slice_index * DOUBLE_ROW_NM
    starts = column_sites(columns)
    found = []
    for column in columns:
        x = left + starts[column.name] * SITE_NM
        if column.physical:
            found.append(Placement(f"slice{slice_index}_{column.name}_lower", column.master, x, bottom, "R0"))
            found.append(Placement(f"slice{slice_index}_{column.name}_upper", column.master, x,
                                   bottom + KIT_ROW_NM, "MX"))
        else:
            found.append(Placement(f"slice{slice_index}_{column.name}", column.master, x, bottom, "R0"))
    return found
