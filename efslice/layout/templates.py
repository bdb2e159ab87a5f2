"""laygo2 primitive templates: finger, diffusion contact, gate contact and pin."""
import numpy as np
from laygo2.object.physical import Rect, Pin, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .tech import RULES

CONTACT = RULES["contact"]
HALF = CONTACT // 2


def _rect(layer, x0, y0, x1, y1, purpose="drawing", net=None):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose], netname=net)


def _instance(name, cellname, elements, xy, bbox, transform="R0"):
    return VirtualInstance(xy=np.asarray(xy), libname="efslice", cellname=cellname,
                           native_elements=elements, transform=transform,
                           unit_size=np.asarray(bbox[1]) - np.asarray(bbox[0]), name=name)


def contact_stack(span, margin=0):
    """Centres of the licon squares that fit a diffusion span of `span` nm, `margin` kept clear at each end."""
    usable = span - 2 * max(margin, RULES["licon_diff_enclosure_end"])
    pitch = CONTACT + RULES["licon_space"]
    count = max(1, (usable + RULES["licon_space"]) // pitch)
    height = count * CONTACT + (count - 1) * RULES["licon_space"]
    first = (span - height) // 2 + HALF
    return [first + i * pitch for i in range(count)]


# finger: diffusion of one gate, one pitch wide, centred on the gate
def _finger_bbox(params):
    return np.array([[-params["pitch"] // 2, 0], [params["pitch"] // 2, params["width"]]])


def _finger_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    half = params["pitch"] // 2
    elements = {"diff": _rect("diff", -half, 0, half, params["width"])}
    return _instance(name, "finger", elements, [0, 0], _finger_bbox(params), transform)


finger = UserDefinedTemplate(_finger_bbox, lambda params: {}, _finger_generate, name="finger")


# diffusion contact: a licon column on diffusion with its li1 strip
def _sd_bbox(params):
    return np.array([[-HALF, 0], [HALF, params["width"]]])


def _sd_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    width = params["width"]
    centres = contact_stack(width, params.get("margin", 0))
    enclosure = RULES["licon_diff_enclosure"]
    elements = {"diff": _rect("diff", -HALF - enclosure, 0, HALF + enclosure, width)}
    for i, y in enumerate(centres):
        elements[f"licon{i}"] = _rect("licon1", -HALF, y - HALF, HALF, y + HALF)
    extension = RULES["li_licon_enclosure_end"]
    elements["li"] = _rect("li1", -HALF, centres[0] - HALF - extension, HALF,
                           centres[-1] + HALF + extension, net=params.get("net"))
    return _instance(name, "sd_contact", elements, [0, 0], _sd_bbox(params), transform)


sd_contact = UserDefinedTemplate(_sd_bbox, lambda params: {}, _sd_generate, name="sd_contact")


# gate contact: poly pad, licon, npc and li1 pad, centred on the licon
def _gate_bbox(params):
    x = HALF + RULES["poly_licon_enclosure_end"]
    y = HALF + RULES["poly_licon_enclosure"]
    return np.array([[-x, -y], [x, y]])


def _gate_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    (x0, y0), (x1, y1) = _gate_bbox(params)
    npc = HALF + RULES["npc_licon_enclosure"]
    li_x = HALF + RULES["li_licon_enclosure_end"]
    elements = {
        "poly": _rect("poly", x0, y0, x1, y1),
        "licon": _rect("licon1", -HALF, -HALF, HALF, HALF),
        "npc": _rect("npc", -npc, -npc, npc, npc),
        "li": _rect("li1", -li_x, -HALF, li_x, HALF, net=params.get("net")),
    }
    return _instance(name, "gate_contact", elements, [0, 0], _gate_bbox(params), transform)


gate_contact = UserDefinedTemplate(_gate_bbox, lambda params: {}, _gate_generate, name="gate_contact")


# pin: a contact-sized pin shape with its label, on li1 or met1
def _pin_bbox(params):
    return np.array([[-HALF, -HALF], [HALF, HALF]])


def _pin_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    layer = params.get("layer", "li1")
    net = params["net"]
    elements = {
        "pin": Pin(xy=[[-HALF, -HALF], [HALF, HALF]], layer=[layer, "pin"], netname=net, name=net),
        "label": Text(xy=[0, 0], layer=[layer, "label"], text=net),
    }
    return _instance(name, "pin", elements, [0, 0], _pin_bbox(params), transform)


pin = UserDefinedTemplate(_pin_bbox, lambda params: {}, _pin_generate, name="pin")
