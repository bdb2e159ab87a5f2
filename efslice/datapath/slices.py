"""The dp8 block as bit slices: columns, tree, registers and where the slices sit."""
from dataclasses import dataclass, field

BITS = 8
SITE_NM = 460
KIT_ROW_NM = 2720
DOUBLE_ROW_NM = 2 * KIT_ROW_NM
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
REGISTER = "sky130_fd_sc_hd__dfxtp_1"
TIE = "sky130_fd_sc_hd__conb_1"
TAP_REACH_NM = 14000

# floorplan, in nm; the core is a whole number of sites wide and of double rows high
DIE = (0, 0, 74520, 76160)
CORE = (4600, 5440, 69920, 70720)

# slice 0's lower-left corner, in sites and double rows from the core origin
FIRST_SITE = 20
FIRST_DOUBLE_ROW = 2


@dataclass(frozen=True)
class Column:
    name: str
    master: str
    sites: int
    pins: dict = field(default_factory=dict)

    @property
    def physical(self):
        return self.master == TAP


# One bit, left to right. {i} is the bit. The tap column stays within 14 um of every cell of the slice.
COLUMNS = (
    Column("select", "efslice__a22oi_2", 14,
           {"A1": "a_q[{i}]", "A2": "sel_q", "B1": "b_q[{i}]", "B2": "sel_n", "Y": "y_n[{i}]"}),
    Column("tap", TAP, 1),
    Column("invert", "efslice__inv_4", 5, {"A": "y_n[{i}]", "Y": "y[{i}]"}),
    Column("nand", "efslice__nand3_2", 8, {"A": "y[{i}]", "B": "c_q[{i}]", "C": "c_q[{i}]", "Y": "t[{i}]"}),
    Column("xnor", "efslice__o21ai_2", 11, {"A1": "y[{i}]", "A2": "c_q[{i}]", "B1": "t[{i}]", "Y": "e[{i}]"}),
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


def column_sites():
    """Each column's x in sites from the slice's left edge."""
    x, places = 0, {}
    for column in COLUMNS:
        places[column.name] = x
        x += column.sites
    return places


def slice_width():
    return sum(column.sites for column in COLUMNS)


class SliceError(ValueError):
    pass


def tap_reach(columns=COLUMNS):
    """The farthest any cell edge of the slice lies from its tap column, in nm."""
    taps = [index for index, column in enumerate(columns) if column.physical]
    if len(taps) != 1:
        raise SliceError(f"a slice needs exactly one tap column, not {len(taps)}")
    left = sum(column.sites for column in columns[:taps[0]])
    right = left + columns[taps[0]].sites
    width = sum(column.sites for column in columns)
    reach = max(left, width - right) * SITE_NM
    if reach > TAP_REACH_NM:
        raise SliceError(f"a cell of the slice lies {reach / 1000:.2f} um from the tap column, "
                         f"past {TAP_REACH_NM / 1000:g} um")
    return reach


@dataclass(frozen=True)
class Placement:
    name: str
    master: str
    x: int
    y: int
    orientation: str


def placements(slice_index):
    """Lower-left corner in nm of every instance of one slice, the tap column as a kit tap in each row."""
    left = CORE[0] + FIRST_SITE * SITE_NM
    bottom = CORE[1] + (FIRST_DOUBLE_ROW + slice_index) * DOUBLE_ROW_NM
    found = []
    for column in COLUMNS:
        x = left + column_sites()[column.name] * SITE_NM
        if column.physical:
            found.append(Placement(f"slice{slice_index}_{column.name}_lower", column.master, x, bottom, "R0"))
            found.append(Placement(f"slice{slice_index}_{column.name}_upper", column.master, x,
                                   bottom + KIT_ROW_NM, "MX"))
        else:
            found.append(Placement(f"slice{slice_index}_{column.name}", column.master, x, bottom, "R0"))
    return found
