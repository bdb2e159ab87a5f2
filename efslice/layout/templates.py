"""laygo2 primitive templates: finger, diffusion contact, gate contact, mcon and pin."""
import numpy as np
from laygo2.object.physical import Rect, Pin, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .tech import RULES

CONTACT = RULES["contact"]
HALF = CONTACT // 2


def _rect(layer, x0, y0, x1, y1, purpose="drawing"):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])


def _instance(name, cellname, elements, bbox, transform="R0"):
    bbox = np.asarray(bbox)
    return VirtualInstance(xy=np.asarray([0, 0]), libname="efslice", cellname=cellname,
                           native_elements=elements, transform=transform,
                           unit_size=bbox[1] - bbox[0], name=name)


def _template(cellname, bbox, generate):
    def build(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _instance(name, cellname, generate(params or {}), bbox(params or {}), transform)
    return UserDefinedTemplate(bbox, lambda params: {}, build, name=cellname)


def contact_stack(span, margin=0):
    """Centres of the licon squares that fit a diffusion span of `span` nm, `margin` kept clear at each end."""
    usable = span - 2 * max(margin, RULES["licon_diff_enclosure_end"])
    pitch = CONTACT + RULES["licon_space"]
    count = max(1, (usable + RULES["licon_space"]) // pitch)
    height = count * CONTACT + (count - 1) * RULES["licon_space"]
    first = (span - height) // 2 + HALF
    return [first + i * pitch for i in range(count)]


def _span(params):
    """Diffusion extent in y: from the origin up, or centred on it."""
    width = params["width"]
    return (-width // 2, width // 2) if params.get("centred") else (0, width)


# finger
def _finger_bbox(params):
    y0, y1 = _span(params)
    return [[0, y0], [params["pitch"], y1]]


def _finger(params):
    (x0, y0), (x1, y1) = _finger_bbox(params)
    return {"diff": _rect("diff", x0, y0, x1, y1)}


finger = _template("finger", _finger_bbox, _finger)


# diffusion contact
def _contact_bbox(params):
    y0, y1 = _span(params)
    return [[-HALF, y0], [HALF, y1]]


def contact_li1(y0, y1, margin=0):
    """Licon centres of a diffusion contact from y0 to y1, and the y extent of the li1 over them."""
    centres = [y0 + c for c in contact_stack(y1 - y0, margin)]
    extension = RULES["li_licon_enclosure_end"]
    return centres, (centres[0] - HALF - extension, centres[-1] + HALF + extension)


def _contact(params):
    y0, y1 = _span(params)
    enclosure = RULES["licon_diff_enclosure"]
    elements = {"diff": _rect("diff", -HALF - enclosure, y0, HALF + enclosure, y1)}
    centres, (bottom, top) = contact_li1(y0, y1, params.get("margin", 0))
    for index, y in enumerate(centres):
        elements[f"licon{index}"] = _rect("licon1", -HALF, y - HALF, HALF, y + HALF)
    tie = params.get("tie")
    if tie == "li1":
        bottom = min(bottom, params["rail"])
    elif tie == "mcon":
        rail = params["rail"]
        elements["mcon"] = _rect("mcon", -HALF, rail - HALF, HALF, rail + HALF)
    elements["li"] = _rect("li1", -HALF, bottom, HALF, top)
    return elements


sd_contact = _template("sd_contact", _contact_bbox, _contact)


# gate contact
def _gate_bbox(params):
    x = HALF + RULES["poly_licon_enclosure_end"]
    y = HALF + RULES["poly_licon_enclosure"]
    lean = params.get("lean", 0)
    return [[lean - x, -y], [lean + x, y]]


def _gate(params):
    (x0, y0), (x1, y1) = _gate_bbox(params)
    lean = params.get("lean", 0)
    npc = HALF + RULES["npc_licon_enclosure"]
    li_x = HALF + RULES["li_licon_enclosure_end"]
    return {
        "poly": _rect("poly", x0, y0, x1, y1),
        "licon": _rect("licon1", lean - HALF, -HALF, lean + HALF, HALF),
        "npc": _rect("npc", lean - npc, -npc, lean + npc, npc),
        "li": _rect("li1", lean - li_x, -HALF, lean + li_x, HALF),
    }


gate_contact = _template("gate_contact", _gate_bbox, _gate)


# mcon between li1 and met1
def _square_bbox(params):
    return [[-HALF, -HALF], [HALF, HALF]]


mcon = _template("mcon", _square_bbox, lambda params: {"mcon": _rect("mcon", -HALF, -HALF, HALF, HALF)})


# pin
def _pin(params):
    layer = params.get("layer", "li1")
    net = params["net"]
    return {
        "pin": Pin(xy=[[-HALF, -HALF], [HALF, HALF]], layer=[layer, "pin"], netname=net, name=net),
        "label": Text(xy=[0, 0], layer=[layer, "label"], text=net),
    }


pin = _template("pin", _square_bbox, _pin)
