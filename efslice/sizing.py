"""Transistor sizing against the reference inverter, then legs and fingers."""

import itertools
import math
from dataclasses import dataclass

from efslice.files import ROOT
from efslice.pn_ratio import PnRatioError, load_beta
from efslice.spec import devices, load_cell
from efslice.template import load_template, lookup

UNIT_WIDTH_UM = 0.42
KINDS = {"n": "pull_down", "p": "pull_up"}
TOLERANCE = 1e-9


class SizingError(ValueError):
    pass


# Paths and resistance in R

def conducting_paths(network):
    """Every rail-to-output path of a network, as lists of device keys."""
    if isinstance(network, str):
        return [[network]]
    groups = [conducting_paths(member) for member in network[1]]
    if network[0] == "parallel":
        return [path for group in groups for path in group]
    paths = [[]]
    for group in groups:
        paths = [head + tail for head in paths for tail in group]
    return paths


def path_resistance(path, widths, r):
    return sum(r / widths[device] for device in path)


def worst_path(network, widths, r):
    return max(conducting_paths(network), key=lambda path: path_resistance(path, widths, r))


# Sizer

def size_network(network, r, fixed=None):
    """Least-area widths that hold every conducting path at R or below, keeping the `fixed` widths."""
    fixed = dict(fixed or {})
    unknown = [device for device in fixed if device not in devices(network)]
    if unknown:
        raise SizingError(f"fixed widths for devices not in the network: {', '.join(unknown)}")

    unit = {device: 1.0 for device in devices(network)}
    first = worst_path(network, unit, r)
    limit = path_resistance(first, unit, r)
    starts = [path for path in conducting_paths(network)
              if math.isclose(path_resistance(path, unit, r), limit)]

    choices, errors = [], []
    for start in starts:
        try:
            choices.append(size_from(network, start, r, fixed))
        except SizingError as error:
            errors.append(error)
    if not choices:
        raise errors[0]
    best = min(choices, key=lambda widths: sum(widths.values()))
    return {device: round(width, 6) for device, width in best.items()}


def free_width(path, widths, r):
    """Width each free device of a path needs so that the path meets R, and those devices."""
    free = [device for device in path if device not in widths]
    taken = path_resistance([device for device in path if device in widths], widths, r)
    budget = 1.0 - taken
    if budget <= TOLERANCE:
        raise SizingError(f"path {'-'.join(path)} has no budget left for {', '.join(free)}: "
                          f"its sized devices already take {taken:.3f} R")
    return r * len(free) / budget, free


def size_from(network, start, r, fixed):
    widths = dict(fixed)
    paths = conducting_paths(network)

    if any(device not in widths for device in start):
        width, free = free_width(start, widths, r)
        for device in free:
            widths[device] = max(1.0, width)

    # We size the path that asks for the widest devices next, so a device shared
    # by two paths takes the larger of the two demands.
    while True:
        demands = [free_width(path, widths, r) for path in paths
                   if any(device not in widths for device in path)]
        if not demands:
            break
        width, free = max(demands, key=lambda demand: demand[0])
        for device in free:
            widths[device] = max(1.0, width)

    for path in paths:
        resistance = path_resistance(path, widths, r)
        if resistance > 1.0 + TOLERANCE:
            raise SizingError(f"path {'-'.join(path)} is at {resistance:.3f} R, above R")
    return widths


# Cell

@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float
    kind: str
    leg: int
    finger: int


class SizedCell:
    def __init__(self, spec, beta, template, units):
        self.spec = spec
        self.beta = beta
        self.template = template
        self.units = units
        self.widths_um = {key: value * UNIT_WIDTH_UM * spec.drive for key, value in units.items()}
        self.legs = {kind: spec.legs[network] for kind, network in KINDS.items()}
        self.finger_split = {key: self.split(key) for key in units}
        self.equalise_fingers()

    def ceiling(self, kind):
        devices_table = self.template["devices"]
        if kind == "n":
            return devices_table["nfet_finger_max_um"]
        if self.spec.pmos == "row":
            return devices_table["pfet_finger_max_um"]
        return devices_table["pfet_shared_finger_max_um"]

    def split(self, key):
        kind, port = key
        per_leg = self.widths_um[key] / self.legs[kind]
        count = math.ceil(per_leg / self.ceiling(kind) - TOLERANCE)
        width = round(per_leg / count, 2)
        floor = self.template["devices"]["nfet_min_width_um" if kind == "n" else "pfet_min_width_um"]
        if width < floor - TOLERANCE:
            raise SizingError(
                f"{self.spec.name}: {KINDS[kind]} device {port} has {width:.2f} um fingers, "
                f"under the {floor} um floor")
        return count, width

    def equalise_fingers(self):
        """Raise the narrower fingers of each pair in the spec's equal_fingers to the wider ones.

        Fingers that share a diffusion edge must be equally wide, because a width step there cannot
        keep poly.7's 0.25 um of source or drain beside both gates. Each device keeps its finger count,
        and no device ends narrower than the sizer made it. `units` stays the sizer's result."""
        pairs = [(kind, pair) for kind, network in KINDS.items()
                 for pair in self.spec.equal_fingers.get(network, [])]
        for _ in range(len(pairs) + 1):
            changed = False
            for kind, pair in pairs:
                width = max(self.finger_split[(kind, port)][1] for port in pair)
                for port in pair:
                    count, own = self.finger_split[(kind, port)]
                    if own < width:
                        self.finger_split[(kind, port)] = (count, width)
                        self.widths_um[(kind, port)] = self.legs[kind] * count * width
                        changed = True
            if not changed:
                return

    def fingers(self, kind, port):
        return self.finger_split[(kind, port)]

    def transistors(self):
        devices_table = self.template["devices"]
        rows = []
        for kind, network in KINDS.items():
            model = devices_table["nfet" if kind == "n" else "pfet"]
            rail, bulk = ("VGND", "VNB") if kind == "n" else ("VPWR", "VPB")
            for leg in range(self.legs[kind]):
                nodes = itertools.count(1)
                switches = []
                place(getattr(self.spec, network), self.spec.output, rail,
                      lambda: f"{kind}{leg}_{next(nodes)}", switches)
                for port, drain, source in switches:
                    count, width = self.fingers(kind, port)
                    for finger in range(count):
                        rows.append(Transistor(
                            name=f"M{kind.upper()}_{port}_{leg}_{finger}", model=model,
                            drain=drain, gate=port, source=source, bulk=bulk,
                            w_um=width, l_um=devices_table["length_um"],
                            kind=kind, leg=leg, finger=finger))
        return rows


def place(network, top, bottom, new_node, switches):
    """Append (gate, drain, source) for each device, output side first."""
    if isinstance(network, str):
        switches.append((network, top, bottom))
        return
    members = network[1]
    if network[0] == "parallel":
        for member in members:
            place(member, top, bottom, new_node, switches)
        return
    nodes = [top] + [new_node() for _ in members[1:]] + [bottom]
    for index, member in enumerate(members):
        place(member, nodes[index], nodes[index + 1], new_node, switches)


def unit_widths(spec, beta):
    """{(kind, port): width} of each network sized to the reference inverter, in unit widths."""
    if isinstance(beta, bool) or not isinstance(beta, (int, float)) or not beta > 0:
        raise SizingError(f"{spec.name}: beta is {beta!r}, must be a positive number")

    units = {}
    for kind, network in KINDS.items():
        r = 1.0 if kind == "n" else beta

        # Overrides are in widths of the reference inverter's device of the same kind,
        # so a pull-up override scales with beta.
        fixed = {port: value * r for port, value in spec.widths.get(network, {}).items()}
        try:
            sized = size_network(getattr(spec, network), r, fixed)
        except SizingError as error:
            raise SizingError(f"{spec.name}: {network}: {error}") from None
        for port in spec.inputs:
            units[(kind, port)] = sized[port]
    return units


def size_cell(spec, beta, template):
    units = unit_widths(spec, beta)
    for key in ["devices.nfet", "devices.pfet", "devices.length_um",
                "devices.nfet_min_width_um", "devices.pfet_min_width_um",
                "devices.nfet_finger_max_um", "devices.pfet_finger_max_um",
                "devices.pfet_shared_finger_max_um"]:
        lookup(template, key)
    return SizedCell(spec, beta, template, units)


def measured_beta():
    try:
        return load_beta()
    except PnRatioError as error:
        raise SizingError(f"cannot read the measured beta: {error}") from None


def sized_cell(short, beta=None):
    """Size cells/SHORT/spec.toml with the committed template and, unless given, the measured beta."""
    spec = load_cell(ROOT / "cells" / short / "spec.toml")
    template = load_template()
    return size_cell(spec, measured_beta() if beta is None else beta, template)
