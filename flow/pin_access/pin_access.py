# OpenROAD pin access for efslice cells, run as `openroad -python -exit pin_access.py ...`
import argparse
import json
import os
import sys

import odb
import openroad

SITE = "efslice_dh"
ORIENTATIONS = ("R0", "MX", "MY", "R180")
ROW_ORIENTATION = {"R0": "R0", "MY": "R0", "MX": "MX", "R180": "MX"}
GAP_SITES = 4


def arguments():
    parser = argparse.ArgumentParser(prog="pin_access.py")
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--site-lef", required=True)
    parser.add_argument("--tracks", required=True, help="the platform's make_tracks.tcl")
    parser.add_argument("--layers", required=True, help="signal routing layers, as BOTTOM-TOP")
    parser.add_argument("--output", required=True)
    parser.add_argument("lefs", nargs="+")
    return parser.parse_args()


def fail(message):
    print(f"pin_access.py: {message}", flush=True)
    sys.exit(1)


def tcl(design, command):
    # evalTclString hands back an error message as if it were a result, so every command goes
    # through catch and a failure ends the run.
    if design.evalTclString(f"catch {{{command}}} message") != "0":
        fail(f"'{command}' failed: {design.evalTclString('set message')}")


def find_site(db):
    for library in db.getLibs():
        for site in library.getSites():
            if site.getName() == SITE:
                return site
    fail(f"no site {SITE} in the LEFs read")


def cell_masters(db, paths):
    masters = []
    for library in db.getLibs():
        masters += list(library.getMasters())
    if len(masters) != len(paths):
        fail(f"{len(paths)} cell LEFs gave {len(masters)} macros; each LEF must hold one")
    return masters


def connect(block, instance, ground, power):
    for iterm in instance.getITerms():
        use = iterm.getMTerm().getSigType()
        if use == "GROUND":
            iterm.connect(ground)
        elif use == "POWER":
            iterm.connect(power)
        else:
            net = odb.dbNet_create(block, f"{instance.getName()}_{iterm.getMTerm().getName()}")
            iterm.connect(net)


def build_block(db, masters):
    site = find_site(db)
    pitch, height = site.getWidth(), site.getHeight()
    gap = GAP_SITES * pitch
    sites = (gap + sum(master.getWidth() + gap for master in masters)) // pitch

    chip = odb.dbChip.create(db, db.getTech())
    block = odb.dbBlock.create(chip, "pin_access")
    block.setDieArea(odb.Rect(0, 0, sites * pitch, 2 * height))
    odb.dbRow_create(block, "row_r0", site, 0, 0, "R0", "HORIZONTAL", sites, pitch)
    odb.dbRow_create(block, "row_mx", site, 0, height, "MX", "HORIZONTAL", sites, pitch)

    ground = odb.dbNet_create(block, "VGND")
    power = odb.dbNet_create(block, "VPWR")
    for net, use in ((ground, "GROUND"), (power, "POWER")):
        net.setSpecial()
        net.setSigType(use)

    instances = []
    for master in masters:
        if master.getWidth() % pitch or master.getHeight() != height:
            fail(f"{master.getName()} is not a whole number of {SITE} sites")
        instance = odb.dbInst_create(block, master, master.getName())
        connect(block, instance, ground, power)
        instances.append(instance)
    return block, instances, pitch, height, gap


def place(instances, orientation, height, gap):
    y = 0 if ROW_ORIENTATION[orientation] == "R0" else height
    x = gap
    for instance in instances:
        instance.setOrient(orientation)
        instance.setLocation(x, y)
        instance.setPlacementStatus("PLACED")
        x += instance.getMaster().getWidth() + gap


def own_frame(point, orientation, width, height):
    # Access points come back relative to the placed instance's lower-left corner.
    x, y = point
    if orientation in ("MY", "R180"):
        x = width - x
    if orientation in ("MX", "R180"):
        y = height - y
    return x, y


def on_pin(point, mterm):
    x, y = point
    return any(box.xMin() <= x <= box.xMax() and box.yMin() <= y <= box.yMax()
               for mpin in mterm.getMPins() for box in mpin.getGeometry())


def signal_pins(master):
    return [mterm for mterm in master.getMTerms() if mterm.getSigType() not in ("POWER", "GROUND")]


def read_points(block, instances, orientation):
    # One instance per master, so every access point of a master's pin belongs to it.
    for instance in instances:
        if instance.getPinAccessIdx() != 0:
            fail(f"{instance.getName()} {orientation}: pin access index "
                 f"{instance.getPinAccessIdx()}, expected 0")
    points = {}
    for access_point in block.getAccessPoints():
        mterm = access_point.getMPin().getMTerm()
        master = mterm.getMaster()
        point = own_frame(access_point.getPoint(), orientation, master.getWidth(), master.getHeight())
        if not on_pin(point, mterm):
            fail(f"{master.getName()} {orientation} {mterm.getName()}: access point {point} "
                 "is off the pin in the cell's own frame")
        points.setdefault((master.getName(), mterm.getName()), []).append(list(point))
    return points


def main():
    options = arguments()
    tech = openroad.Tech()
    for path in [options.tech_lef, options.site_lef] + options.lefs:
        if not os.path.isfile(path):
            fail(f"{path}: no such file")
        tech.readLef(path)
    design = openroad.Design(tech)
    db = tech.getDB()
    if db.getTech().getDbUnitsPerMicron() != 1000:
        fail("the technology LEF must give 1000 database units per micron")

    masters = cell_masters(db, options.lefs)
    block, instances, pitch, height, gap = build_block(db, masters)
    tcl(design, f"source {options.tracks}")
    tcl(design, f"set_routing_layers -signal {options.layers}")

    # Each orientation in its own pass, because the block's access points do not say which
    # instance of a master they belong to.
    cells = {master.getName(): {} for master in masters}
    for orientation in ORIENTATIONS:
        place(instances, orientation, height, gap)
        print(f"pin_access.py: orientation {orientation}", flush=True)
        tcl(design, "pin_access")
        points = read_points(block, instances, orientation)
        for master in masters:
            cells[master.getName()][orientation] = {
                mterm.getName(): sorted(points.get((master.getName(), mterm.getName()), []))
                for mterm in signal_pins(master)}

    result = {"openroad": openroad.openroad_version(), "layers": options.layers, "cells": cells}
    with open(options.output, "w", encoding="utf-8") as stream:
        json.dump(result, stream, indent=1)
    print(f"pin_access.py: wrote {options.output}", flush=True)


main()
