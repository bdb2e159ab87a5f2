"""LEF abstracts written from the drawn GDS shapes."""
from pathlib import Path

import gdstk

from .layout.tech import LAYERS

POWER = {"VGND": ("GROUND", "met1"), "VPWR": ("POWER", "met1"),
         "VNB": ("GROUND", "pwell"), "VPB": ("POWER", "nwell")}


class LefError(ValueError):
    pass


def _um(value):
    return f"{value:.3f}"


def _rects(cell, key):
    layer, datatype = LAYERS[key]
    boxes = []
    for polygon in cell.polygons:
        if polygon.layer == layer and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if len(polygon.points) != 4:
                raise LefError(f"{cell.name}: a {key[0]} shape is not a rectangle")
            boxes.append((x0, y0, x1, y1))
    return boxes


def _labels(cell, key):
    layer, texttype = LAYERS[key]
    return [(label.text, label.origin) for label in cell.labels
            if label.layer == layer and label.texttype == texttype]


def _merged(cell, layer, purpose="drawing"):
    boxes = _rects(cell, (layer, purpose))
    return boxes, gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or")


def _piece_of(pieces, point):
    return next((i for i, piece in enumerate(pieces) if piece.contain(point)), None)


def _centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def _nets(cell, layer):
    """Group a layer's rectangles by the labelled piece of metal that holds them."""
    boxes, pieces = _merged(cell, layer)
    names = {}
    for text, point in _labels(cell, (layer, "label")):
        hits = [i for i, piece in enumerate(pieces) if piece.contain(point)]
        if not hits:
            raise LefError(f"{cell.name}: label {text} lies on no {layer} shape")
        names.setdefault(text, set()).update(hits)
    owner = {}
    for text, indexes in names.items():
        for index in indexes:
            if index in owner and owner[index] != text:
                raise LefError(f"{cell.name}: {owner[index]} and {text} are shorted on {layer}")
            owner[index] = text
    grouped, obstructions = {}, []
    for box in boxes:
        index = _piece_of(pieces, _centre(box))
        if index in owner:
            grouped.setdefault(owner[index], []).append((index, box))
        else:
            obstructions.append(box)
    return grouped, obstructions


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def _area(polygons):
    return sum(polygon.area() for polygon in polygons)


def antenna_areas(cell, li_nets):
    """Gate area on each input and drain diffusion area on each output, in um2, traced through li1 and met1."""
    _, li_pieces = _merged(cell, "li1")
    _, met_pieces = _merged(cell, "met1")
    _, poly = _merged(cell, "poly")
    _, diff = _merged(cell, "diff")
    licons = [_centre(box) for box in _rects(cell, ("licon1", "drawing"))]
    mcons = [_centre(box) for box in _rects(cell, ("mcon", "drawing"))]
    gates = gdstk.boolean(poly, diff, "and")
    terminals = gdstk.boolean(diff, poly, "not")

    # li1 pieces joined through mcon and met1, from the labelled piece outwards
    links = [(_piece_of(li_pieces, point), _piece_of(met_pieces, point)) for point in mcons]
    areas = {}
    for net, entries in li_nets.items():
        reached = {index for index, _ in entries}
        while True:
            metals = {met for li, met in links if li in reached}
            grown = reached | {li for li, met in links if met in metals}
            if grown == reached:
                break
            reached = grown
        contacts = [point for point in licons if _piece_of(li_pieces, point) in reached]
        gate_polys = {_piece_of(poly, point) for point in contacts} - {None}
        on_poly = [gate for gate in gates if _piece_of(poly, _centre(_box(gate))) in gate_polys]
        on_diff = [piece for piece in terminals if any(piece.contain(point) for point in contacts)]
        areas[net] = (_area(on_poly), _area(on_diff))
    return areas


def signal_nets(cell, li_nets, met_nets, signals):
    """li1 and met1 boxes of each signal net, traced from its labelled li1 through mcon and met1.

    A net's met1 and any li1 that it reaches belong to its pin, so the router can land on them."""
    li_boxes, li_pieces = _merged(cell, "li1")
    met_boxes, met_pieces = _merged(cell, "met1")
    mcons = [_centre(box) for box in _rects(cell, ("mcon", "drawing"))]
    links = [(_piece_of(li_pieces, point), _piece_of(met_pieces, point)) for point in mcons]
    labelled_li = {index: net for net, entries in li_nets.items() for index, _ in entries}
    labelled_met = {index: net for net, entries in met_nets.items() for index, _ in entries}

    owner_li, owner_met = {}, {}
    for net in signals:
        reached = {index for index, _ in li_nets.get(net, [])}
        metals = set()
        while True:
            metals = {met for li, met in links if li in reached and met is not None}
            grown = reached | {li for li, met in links if met in metals and li is not None}
            if grown == reached:
                break
            reached = grown
        for owners, labelled, found, layer in ((owner_li, labelled_li, reached, "li1"),
                                                (owner_met, labelled_met, metals, "met1")):
            for index in found:
                other = owners.get(index) or labelled.get(index)
                if other is not None and other != net:
                    raise LefError(f"{cell.name}: {other} and {net} are shorted on {layer}")
                owners[index] = net

    traced = {}
    for owners, boxes, pieces, layer in ((owner_li, li_boxes, li_pieces, "li1"),
                                         (owner_met, met_boxes, met_pieces, "met1")):
        for box in boxes:
            net = owners.get(_piece_of(pieces, _centre(box)))
            if net is not None:
                traced.setdefault(net, {}).setdefault(layer, []).append(box)
    return traced


def read_gds(path):
    # gdstk's errors do not name the file, so we open it first and name it in ours.
    try:
        with open(path, "rb"):
            pass
        return gdstk.read_gds(str(path))
    except OSError as problem:
        reason = problem.strerror or str(problem).rstrip(".")
        raise LefError(f"{path}: cannot be read as GDS ({reason})") from None


def write_lef(gds_path, ports, inputs, outputs, site="efslice_dh"):
    library = read_gds(gds_path)
    tops = library.top_level()
    if len(tops) != 1:
        raise LefError(f"{gds_path}: expected one top cell, found {len(tops)}")
    cell = tops[0]
    outline = _rects(cell, ("prBoundary", "boundary"))
    if len(outline) != 1:
        raise LefError(f"{gds_path}: expected one prBoundary outline")
    x0, y0, x1, y1 = outline[0]

    li_nets, li_obs = _nets(cell, "li1")
    met_nets, met_obs = _nets(cell, "met1")
    antenna = antenna_areas(cell, li_nets)
    signals = [port for port in ports if port not in POWER]
    traced = signal_nets(cell, li_nets, met_nets, signals)
    claimed = {box for layers in traced.values() for boxes in layers.values() for box in boxes}
    li_obs = [box for box in li_obs if box not in claimed]
    met_obs = [box for box in met_obs if box not in claimed]
    wells = {"VPB": _rects(cell, ("nwell", "drawing")), "VNB": _rects(cell, ("pwell", "pin"))}

    short = cell.name.removeprefix("efslice__")
    lines = [f"# Generated by `efslice lef {short}` from {Path(gds_path).name}; do not edit",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             f"MACRO {cell.name}", "  CLASS CORE ;", f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(x1 - x0)} BY {_um(y1 - y0)} ;",
             "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for port in ports:
        if port in POWER:
            use, layer = POWER[port]
            direction = "INOUT"
        else:
            use, layer = "SIGNAL", "li1"
            direction = "INPUT" if port in inputs else "OUTPUT" if port in outputs else None
            if direction is None:
                raise LefError(f"{cell.name}: port {port} is neither an input nor an output")
        if layer == "li1":
            pieces = [traced[port]] if traced.get(port, {}).get("li1") else []
        elif layer == "met1":
            pieces = _by_piece(met_nets.get(port, []))
        else:
            pieces = [wells[port]] if wells[port] else []
        if not pieces:
            raise LefError(f"{cell.name}: port {port} has no {layer} shape")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in inputs:
            lines.append(f"    ANTENNAGATEAREA {antenna[port][0]:.6f} ;")
        elif port in outputs:
            lines.append(f"    ANTENNADIFFAREA {antenna[port][1]:.6f} ;")
        if layer == "met1":
            lines.append("    SHAPE ABUTMENT ;")
        for piece in pieces:
            lines.append("    PORT")
            for piece_layer, boxes in (piece.items() if isinstance(piece, dict) else [(layer, piece)]):
                lines.append(f"      LAYER {piece_layer} ;")
                lines += [f"        RECT {' '.join(_um(v) for v in box)} ;" for box in boxes]
            lines.append("    END")
        lines.append(f"  END {port}")
    unclaimed = [net for net in list(li_nets) if net not in ports]
    for net in unclaimed:
        li_obs += [box for _, box in li_nets[net]]
    lines.append("  OBS")
    for layer, boxes in (("li1", li_obs), ("met1", met_obs)):
        if boxes:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {' '.join(_um(v) for v in box)} ;" for box in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _by_piece(entries):
    pieces = {}
    for index, box in entries:
        pieces.setdefault(index, []).append(box)
    return [pieces[key] for key in sorted(pieces)]
