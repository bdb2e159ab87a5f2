"""Double-row cell canvas: grids, rails, wells, implants and GDS export."""
import os
import tempfile
from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, Text, VirtualInstance

from ..template import load_template
from .tech import LAYERS, RULES
from . import templates

NM = 1000  # nm per um
TOLERANCE_UM = 1e-6

# rows of the placement grid
BOTTOM, MIDDLE, TOP = 1, 2, 3

# transforms the GDS export knows, as (x sign, y sign)
TRANSFORMS = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}


class LayoutError(ValueError):
    pass


def um(value):
    return int(round(value * NM))


def finger_plan(sized, kind, port, most=None):
    """Finger count and width in nm of one device per leg, refused when the template cannot draw it."""
    count, width = sized.fingers(kind, port)
    devices = sized.template["devices"]
    device = f"{'nfet' if kind == 'n' else 'pfet'} {port}"
    floor = devices["nfet_min_width_um" if kind == "n" else "pfet_min_width_um"]
    ceiling = sized.ceiling(kind)
    if width < floor - TOLERANCE_UM:
        raise LayoutError(f"{sized.spec.name}: {device} fingers are {width:.2f} um, under the {floor} um floor")
    if width > ceiling + TOLERANCE_UM:
        raise LayoutError(f"{sized.spec.name}: {device} fingers are {width:.2f} um, over the {ceiling} um ceiling")
    if most is not None and count > most:
        raise LayoutError(f"{sized.spec.name}: {device} needs {count} fingers per leg, "
                          f"the layout draws at most {most}")
    return count, um(width)


def _axis(name, pitch, elements):
    return OneDimGrid(name=name, scope=[0, pitch], elements=elements)


def _routing(name, vgrid, hgrid, layer, width, extension, via=None):
    viamap = CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object) if via else None
    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CircularMapping([width]), hwidth=CircularMapping([width]),
        vextension=CircularMapping([extension]), hextension=CircularMapping([extension]),
        vextension0=CircularMapping([extension]), hextension0=CircularMapping([extension]),
        vlayer=CircularMapping([[layer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[layer, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[layer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[layer, "pin"]], dtype=object),
        viamap=viamap, primary_grid="vertical")


class DoubleRowCell:
    """A cell of `columns` poly columns, with one site to spare at each side.

    Grid indices count from the cell's left edge, so column m sits on li1 track m and its
    diffusion runs between site edges m and m + 1.
    """

    def __init__(self, name, columns, template=None):
        self.template = template or load_template()
        outline = self.template["outline"]
        pins = self.template["pins"]
        row = self.template["row"]
        self.name = name
        self.columns = columns
        self.pitch = um(outline["site_width_um"])
        self.height = um(outline["height_um"])
        self.row_height = um(outline["row_height_um"])
        self.sites = columns + 2
        self.width = self.sites * self.pitch
        self.nfet_y = um(row["nfet_y_um"])
        self.design = Design(name=name, libname="efslice")

        # placement grid
        sites = _axis("site_x", self.pitch, [0])
        rows = OneDimGrid(name="row_y", scope=[0, self.height],
                          elements=[0, self.nfet_y, self.row_height, self.height - self.nfet_y])
        self.placement = PlacementGrid(name="efslice_dh", vgrid=sites, hgrid=rows)

        # track and site-edge grids
        x_tracks = _axis("track_x", um(pins["x_pitch_um"]), [um(pins["x_origin_um"])])
        y_tracks = _axis("track_y", um(pins["y_pitch_um"]), [um(pins["y_origin_um"])])
        edges = _axis("edge_x", self.pitch, [0])
        self.tracks = PlacementGrid(name="tracks", vgrid=x_tracks, hgrid=y_tracks)
        self.rail_tracks = PlacementGrid(name="rail_tracks", vgrid=x_tracks,
                                         hgrid=_axis("rail_y", self.row_height, [0]))

        li_width = RULES["li_width"]
        met_width = RULES["contact"] + 2 * RULES["mcon_met1_enclosure"]
        met_end = RULES["contact"] // 2 + RULES["mcon_met1_enclosure_end"]
        self.li1 = _routing("li1", x_tracks, y_tracks, "li1", li_width, li_width // 2)
        self.li1_edge = _routing("li1_edge", edges, y_tracks, "li1", li_width, li_width // 2)
        self.met1 = _routing("met1", x_tracks, y_tracks, "met1", met_width, met_end, templates.mcon)
        self.met1_edge = _routing("met1_edge", edges, y_tracks, "met1", met_width, met_end, templates.mcon)

    # geometry
    def track_y(self, row):
        return int(self.tracks[0, row][1])

    def column_x(self, column):
        return int(self.tracks[column, 0][0])

    def row_y(self, row):
        return int(self.placement[0, row][1])

    # placement on the grids
    def place(self, template, grid, mn, params, transform="R0"):
        instance = template.generate(params=params, transform=transform)
        self.design.place(instance, grid=grid, mn=mn)
        return instance

    def finger(self, column, row, width):
        """Diffusion of one gate: an NMOS row grows away from its outer rail, the PMOS is centred on VPWR."""
        params = {"width": width, "pitch": self.pitch, "centred": row == MIDDLE}
        return self.place(templates.finger, self.placement, [column, row], params,
                          "MX" if row == TOP else "R0")

    def contact(self, edge, row, width, tie=False, margin=None):
        """Diffusion contact on a site edge; a tie reaches its row's rail, a drain keeps its li1 off the outer rail.

        A PMOS contact keeps `margin` nm of diffusion clear at each end, when given."""
        params = {"width": width, "centred": row == MIDDLE}
        if row == MIDDLE:
            params.update(tie="mcon" if tie else None, rail=0)
            if margin is not None:
                params["margin"] = margin
        elif tie:
            params.update(tie="li1", rail=-self.nfet_y)
        else:
            params["margin"] = self.drain_margin()
        return self.place(templates.sd_contact, self.placement, [edge, row], params,
                          "MX" if row == TOP else "R0")

    def drain_margin(self):
        """Diffusion kept clear under a drain's licons, so its li1 ends li_space above the outer rail's li1."""
        rail_li = um(self.template["rails"]["outer_li1_width_um"]) // 2
        return rail_li + RULES["li_space"] + RULES["li_licon_enclosure_end"] - self.nfet_y

    def gate(self, column, row, net, lean=0):
        return self.place(templates.gate_contact, self.tracks, [column, row], {"net": net, "lean": lean})

    def pin(self, net, column, row, layer="li1"):
        return self.place(templates.pin, self.tracks, [column, row], {"net": net, "layer": layer})

    # wires on the routing grids
    def route(self, grid, mn, vias=False):
        """A wire through the grid points `mn`, with an mcon at each end when `vias` is set, or at
        every point when it is "every"."""
        if vias == "every":
            tags = [True] * len(mn)
        elif vias:
            tags = [True] + [False] * (len(mn) - 2) + [True]
        else:
            tags = [False] * len(mn)
        return self.design.route(grid=grid, mn=np.asarray(mn), via_tag=tags)

    # poly, drawn between nm coordinates
    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose]))

    def poly(self, column, y0, y1):
        half = RULES["poly_width"] // 2
        x = self.column_x(column)
        self.rect("poly", x - half, y0, x + half, y1)

    def poly_strap(self, first, last, row):
        """Poly pad-high strap joining columns `first` to `last` on a track row."""
        half = RULES["poly_width"] // 2
        pad = RULES["contact"] // 2 + RULES["poly_licon_enclosure"]
        y = self.track_y(row)
        self.rect("poly", self.column_x(first) - half, y - pad, self.column_x(last) + half, y + pad)

    def pad_top(self, row):
        return self.track_y(row) + RULES["contact"] // 2 + RULES["poly_licon_enclosure"]

    def npc_strip(self, first_row, last_row):
        """NPC across the cell from one gate row to another, so that close gate contacts share one opening."""
        margin = RULES["contact"] // 2 + RULES["npc_licon_enclosure"]
        self.rect("npc", 0, self.track_y(first_row) - margin, self.width, self.track_y(last_row) + margin)

    def label(self, layer, x, y, text, purpose="label"):
        self.design.append(Text(xy=[x, y], layer=[layer, purpose], text=text))

    # template parts
    def rails(self):
        rails = self.template["rails"]
        names = rails["order"]
        half = um(rails["width_um"]) // 2
        li_half = um(rails["outer_li1_width_um"]) // 2
        for index, (net, y_um) in enumerate(zip(names, rails["y_um"])):
            y = um(y_um)
            self.rect("met1", 0, y - half, self.width, y + half)
            self.rect("met1", 0, y - half, self.width, y + half, purpose="pin")
            self.label("met1", self.pitch // 2, y, net)
            if index in (0, len(names) - 1):
                self.rect("li1", 0, y - li_half, self.width, y + li_half)
                for site in range(self.sites):
                    self.place(templates.mcon, self.rail_tracks, [site, index], {})

    def wells(self):
        nwell = self.template["nwell"]
        row = self.template["row"]
        overhang = um(nwell["side_overhang_um"])
        self.rect("nwell", -overhang, um(nwell["y_bottom_um"]), self.width + overhang, um(nwell["y_top_um"]))

        # well pins
        half = um(row["well_pin_um"]) // 2
        x = self.column_x(0)
        self.label("nwell", x, self.row_height, "VPB")
        self.rect("nwell", x - half, self.row_height - half, x + half, self.row_height + half, purpose="pin")
        self.label("pwell", x, 0, "VNB")
        self.rect("pwell", x - half, -half, x + half, half, purpose="pin")

        # implants and threshold adjust
        self.rect("hvtp", 0, um(row["hvtp_bottom_um"]), self.width, self.flip(um(row["hvtp_bottom_um"])))
        self.rect("psdm", 0, um(row["psdm_bottom_um"]), self.width, self.flip(um(row["psdm_bottom_um"])))
        nsdm = um(row["nsdm_bottom_um"]), um(row["nsdm_top_um"])
        self.rect("nsdm", 0, nsdm[0], self.width, nsdm[1])
        self.rect("nsdm", 0, self.flip(nsdm[1]), self.width, self.flip(nsdm[0]))

        self.rect("areaid_sc", 0, 0, self.width, self.height, purpose="identifier")
        self.rect("prBoundary", 0, 0, self.width, self.height, purpose="boundary")

    def flip(self, y):
        return self.height - y

    # export
    def shapes(self):
        """Every drawn shape as (layer, purpose, x0, y0, x1, y1, text) in nm, instances flattened."""
        for element in self.design.elements.values():
            if isinstance(element, VirtualInstance):
                signs = TRANSFORMS.get(str(element.transform))
                if signs is None:
                    raise LayoutError(f"{self.name}: instance {element.name} has transform "
                                      f"{element.transform}; the GDS export draws only {', '.join(TRANSFORMS)}")
                origin = tuple(int(v) for v in element.xy)
                for child in element.native_elements.values():
                    yield _placed(child, origin, signs)
            else:
                yield _placed(element, (0, 0), (1, 1))

    def write_gds(self, path):
        library = gdstk.Library(name="efslice", unit=1e-6, precision=1e-9)
        top = library.new_cell(self.name)
        for layer, purpose, x0, y0, x1, y1, text in self.shapes():
            gds_layer, datatype = LAYERS[(layer, purpose)]
            if text is not None:
                top.add(gdstk.Label(text, (x0 / NM, y0 / NM), layer=gds_layer, texttype=datatype))
            else:
                top.add(gdstk.rectangle((x0 / NM, y0 / NM), (x1 / NM, y1 / NM),
                                        layer=gds_layer, datatype=datatype))
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".gds.tmp")
        os.close(handle)
        library.write_gds(temporary)
        os.replace(temporary, path)


def _placed(element, origin, signs):
    """One shape moved by an instance's transform and origin; a text keeps its point."""
    (sx, sy), (ox, oy) = signs, origin
    layer, purpose = (str(v) for v in element.layer)
    if isinstance(element, Text):
        x, y = (int(v) for v in element.xy)
        return layer, purpose, ox + sx * x, oy + sy * y, None, None, element.text
    (x0, y0), (x1, y1) = (tuple(int(v) for v in p) for p in element.xy)
    # A routed wire's xy is its centre line, so its extensions are added here.
    dx, dy = int(getattr(element, "hextension", 0)), int(getattr(element, "vextension", 0))
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    xs = sorted((ox + sx * (x0 - dx), ox + sx * (x1 + dx)))
    ys = sorted((oy + sy * (y0 - dy), oy + sy * (y1 + dy)))
    return layer, purpose, xs[0], ys[0], xs[1], ys[1], None
