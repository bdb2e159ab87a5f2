"""Double-row cell canvas: rails, wells, implants, placement on the site grid, GDS export."""
import os
import tempfile
from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, Pin, Text, VirtualInstance

from ..template import load_template
from .tech import LAYERS, RULES
from . import templates

NM = 1000  # nm per um


def um(value):
    return int(round(value * NM))


class DoubleRowCell:
    def __init__(self, name, sites, template=None):
        self.template = template or load_template()
        outline = self.template["outline"]
        pins = self.template["pins"]
        self.name = name
        self.pitch = um(outline["site_width_um"])
        self.height = um(outline["height_um"])
        self.row_height = um(outline["row_height_um"])
        self.sites = sites
        self.width = sites * self.pitch
        self.design = Design(name=name, libname="efslice")
        self.count = 0

        # grids: the site grid for placement, the li1 pin tracks for routing
        x_pitch, y_pitch = um(pins["x_pitch_um"]), um(pins["y_pitch_um"])
        x_origin, y_origin = um(pins["x_origin_um"]), um(pins["y_origin_um"])
        width = RULES["li_width"]
        self.placement = PlacementGrid(
            name="efslice_dh",
            vgrid=OneDimGrid(name="site_x", scope=[0, self.pitch], elements=[0]),
            hgrid=OneDimGrid(name="site_y", scope=[0, self.height], elements=[0]))
        self.li1 = RoutingGrid(
            name="li1",
            vgrid=OneDimGrid(name="li1_x", scope=[0, x_pitch], elements=[x_origin]),
            hgrid=OneDimGrid(name="li1_y", scope=[0, y_pitch], elements=[y_origin]),
            vwidth=OneDimGrid(name="li1_vwidth", scope=[0, x_pitch], elements=[width]),
            hwidth=OneDimGrid(name="li1_hwidth", scope=[0, y_pitch], elements=[width]),
            vextension=OneDimGrid(name="li1_vext", scope=[0, x_pitch], elements=[width // 2]),
            hextension=OneDimGrid(name="li1_hext", scope=[0, y_pitch], elements=[width // 2]),
            vlayer=[["li1", "drawing"]], hlayer=[["li1", "drawing"]],
            pin_vlayer=[["li1", "pin"]], pin_hlayer=[["li1", "pin"]],
            viamap=None, primary_grid="vertical")

    # coordinates
    def column(self, index):
        """x of poly column `index`: gates sit on the li1 tracks, one site in from the edge."""
        return int(self.li1[index + 1, 0][0])

    def between(self, index):
        """x of the diffusion node left of column `index` (a site edge)."""
        return int(self.placement[index + 1, 0][0])

    def track(self, i, j):
        x, y = self.li1[i, j]
        return int(x), int(y)

    def flip(self, y):
        return self.height - y

    def span(self, row, y0, y1):
        """A y range given in bottom-row terms, mirrored into the top row when row is 'top'."""
        if row == "top":
            return self.flip(y1), self.flip(y0)
        return y0, y1

    # drawing
    def _name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing", net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose],
                                netname=net, name=self._name("R")))

    def place(self, template, x, y, params, mirror=False):
        instance = template.generate(name=self._name("I"), params=params,
                                     transform="MX" if mirror else "R0")
        instance.xy = np.asarray([x, y])
        self.design.append(instance)
        return instance

    def label(self, layer, x, y, text, purpose="label"):
        self.design.append(Text(xy=[x, y], layer=[layer, purpose], text=text, name=self._name("T")))

    def pin(self, net, x, y, layer="li1"):
        self.place(templates.pin, x, y, {"net": net, "layer": layer})

    def li(self, x0, y0, x1, y1, net=None):
        self.rect("li1", x0, y0, x1, y1, net=net)

    def li_wire(self, x0, y0, x1, y1, net=None):
        """A li1 wire of minimum width along a straight line between two centre points."""
        half = RULES["li_width"] // 2
        self.li(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)

    def mcon(self, x, y):
        half = RULES["contact"] // 2
        self.rect("mcon", x - half, y - half, x + half, y + half)

    def met1_jumper(self, x, y0, y1):
        """Vertical met1 between two mcon centres, with the kit's end enclosure; the LEF puts it under OBS."""
        side = RULES["contact"] // 2 + RULES["mcon_met1_enclosure"]
        end = RULES["contact"] // 2 + RULES["mcon_met1_enclosure_end"]
        self.rect("met1", x - side, min(y0, y1) - end, x + side, max(y0, y1) + end)

    def npc_strip(self, y0, y1):
        """NPC across the whole cell, so that neighbouring gate contacts share one opening."""
        self.rect("npc", 0, y0, self.width, y1)

    # template parts
    def rails(self, labels=None):
        rails = self.template["rails"]
        names = labels or rails["order"]
        half = um(rails["width_um"]) // 2
        li_half = um(rails["outer_li1_width_um"]) // 2
        for index, (net, y_um) in enumerate(zip(names, rails["y_um"])):
            y = um(y_um)
            self.rect("met1", 0, y - half, self.width, y + half, net=net)
            self.rect("met1", 0, y - half, self.width, y + half, purpose="pin", net=net)
            self.label("met1", self.pitch // 2, y, net)
            outer = index in (0, len(names) - 1)
            if outer:
                self.rect("li1", 0, y - li_half, self.width, y + li_half, net=net)
                for i in range(self.sites):
                    self.mcon(self.track(i, 0)[0], y)

    def wells(self):
        nwell = self.template["nwell"]
        overhang = um(nwell["side_overhang_um"])
        bottom, top = um(nwell["y_bottom_um"]), um(nwell["y_top_um"])
        self.rect("nwell", -overhang, bottom, self.width + overhang, top)
        self.label("nwell", self.pitch // 2, self.row_height, "VPB")
        self.rect("nwell", self.pitch // 2 - 85, self.row_height - 85, self.pitch // 2 + 85,
                  self.row_height + 85, purpose="pin")
        self.label("pwell", self.pitch // 2, 0, "VNB")
        self.rect("pwell", self.pitch // 2 - 85, -85, self.pitch // 2 + 85, 85, purpose="pin")

        # implants and threshold adjust run edge to edge, as the kit draws them
        self.rect("hvtp", 0, 1250, self.width, self.flip(1250))
        self.rect("psdm", 0, 1355, self.width, self.flip(1355))
        self.rect("nsdm", 0, -190, self.width, 1015)
        self.rect("nsdm", 0, self.flip(1015), self.width, self.flip(-190))

        self.rect("areaid_sc", 0, 0, self.width, self.height, purpose="identifier")
        self.rect("prBoundary", 0, 0, self.width, self.height, purpose="boundary")

    # export
    def shapes(self):
        """Every drawn shape as (layer, purpose, x0, y0, x1, y1, net) in nm, instances flattened."""
        for element in self.design.elements.values():
            if isinstance(element, VirtualInstance):
                mirror = element.transform == "MX"
                ox, oy = (int(v) for v in element.xy)
                for child in element.native_elements.values():
                    yield from _flatten(child, ox, oy, mirror)
            else:
                yield from _flatten(element, 0, 0, False)

    def write_gds(self, path):
        library = gdstk.Library(name="efslice", unit=1e-6, precision=1e-9)
        top = library.new_cell(self.name)
        for layer, purpose, x0, y0, x1, y1, text in self.shapes():
            gds_layer, datatype = LAYERS[(layer, purpose)]
            if text is not None and purpose == "label":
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


def _flatten(element, ox, oy, mirror):
    sign = -1 if mirror else 1
    if isinstance(element, Text):
        x, y = (int(v) for v in element.xy)
        yield element.layer[0], element.layer[1], ox + x, oy + sign * y, None, None, element.text
        return
    (x0, y0), (x1, y1) = (tuple(int(v) for v in p) for p in element.xy)
    y0, y1 = sorted((oy + sign * y0, oy + sign * y1))
    yield element.layer[0], element.layer[1], ox + x0, y0, ox + x1, y1, getattr(element, "netname", None)
