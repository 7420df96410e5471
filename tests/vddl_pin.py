#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

from gds_readback import UnusableInput, open_gds

PASS, FAIL, UNUSABLE = 0, 1, 2
METAL1, METAL2, PIN_PURPOSE, METAL2_TEXT, VIA1, OUTLINE = (8, 0), (10, 0), (10, 2), (10, 25), (19, 0), (189, 4)
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SITE_LEF = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "lef", "ovs_hv.lef")
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


# KIT AND SITE
def kit_file(relative):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise UnusableInput("PDK_ROOT is not set, so the kit's rule table and technology LEF cannot be found")
    return os.path.join(root, relative)


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise UnusableInput(f"cannot read the {what} {path}: {error}")


def read_rules(names):
    path = kit_file(RULE_TABLE)
    try:
        table = json.loads(read_text(path, "rule table"))
    except json.JSONDecodeError as error:
        raise UnusableInput(f"the rule table {path} is not valid JSON: {error}")
    rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(rules, dict):
        raise UnusableInput(f"the rule table {path} has no object drc_rules")
    values = {}
    for name in names:
        if name not in rules:
            raise UnusableInput(f"the rule table {path} has no key {name}")
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise UnusableInput(f"the rule table {path} gives {name} as {value!r}, not a length in um")
        values[name] = value
    return values


def lef_numbers(block, keyword, path, what):
    found = re.findall(rf"^\s*{keyword}\s+{NUMBER}(?:\s+{NUMBER})?\s*;", block, re.M)
    if len(found) != 1:
        raise UnusableInput(f"{path} gives {len(found)} {keyword} statements for {what}, where one is expected")
    return found[0]


# A two-value PITCH or OFFSET gives x first, which is the one that places a vertical track.
def read_metal2_track():
    path = kit_file(TECH_LEF)
    text = read_text(path, "technology LEF")
    blocks = re.findall(r"^\s*LAYER\s+Metal2\s*$(.*?)^\s*END\s+Metal2\s*$", text, re.M | re.S)
    if len(blocks) != 1:
        raise UnusableInput(f"{path} holds {len(blocks)} definitions of the layer Metal2, where one is expected")
    block = blocks[0]
    direction = re.findall(r"^\s*DIRECTION\s+(\S+)\s*;", block, re.M)
    if direction != ["VERTICAL"]:
        raise UnusableInput(f"{path} gives Metal2 the direction {direction}, not VERTICAL")
    pitch = float(lef_numbers(block, "PITCH", path, "Metal2")[0])
    offset = float(lef_numbers(block, "OFFSET", path, "Metal2")[0])
    if pitch <= 0:
        raise UnusableInput(f"{path} gives Metal2 a pitch of {pitch}")
    return pitch, offset


def read_row_height(path):
    text = read_text(path, "site LEF")
    sites = re.findall(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S)
    if len(sites) != 1:
        raise UnusableInput(f"{path} defines {len(sites)} sites, where one is expected")
    name, block = sites[0]
    size = re.findall(rf"^\s*SIZE\s+{NUMBER}\s+BY\s+{NUMBER}\s*;", block, re.M)
    if len(size) != 1 or float(size[0][1]) <= 0:
        raise UnusableInput(f"{path} gives no usable SIZE for the site {name}")
    return float(size[0][1])


# LAYOUT
def read_layout(path):
    layout = open_gds(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise UnusableInput(f"{path} holds {len(tops)} top cells, where one is expected")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)

    boxes = {key: [] for key in (METAL1, METAL2, PIN_PURPOSE, VIA1, OUTLINE)}
    texts, problems = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                texts.append((text.string, key, text.x, text.y))
                continue
            if key not in boxes:
                continue
            if not (shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path()):
                problems.append(f"a shape on {info.layer}/{info.datatype} is neither a rectangle nor a label: {shape}")
                continue
            polygon = shape.polygon
            if not polygon.is_box():
                problems.append(f"a polygon on {info.layer}/{info.datatype} is not a rectangle: {polygon}")
                continue
            found = polygon.bbox()
            boxes[key].append((found.left, found.bottom, found.right, found.top))
    return top.name, layout.dbu, boxes, texts, problems


def database_units(value, dbu, what):
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        raise UnusableInput(f"{what} of {value} um is not a whole number of database units of {dbu} um")
    return round(units)


def contains(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def covers(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


# CHECKS
def check(gds, pin_name, site):
    rules = read_rules(["Mn_a", "Mn_b", "Vn_a", "Vn_c1"])
    pitch, offset = read_metal2_track()
    row_um = read_row_height(site)
    cell, dbu, boxes, texts, problems = read_layout(gds)

    def um(units):
        return f"{round(units * dbu, 6):g}"

    def span(low, high):
        return f"{um(low)}..{um(high)}"

    space = database_units(rules["Mn_b"], dbu, "Mn_b")
    landing = database_units(max(rules["Mn_a"], rules["Vn_a"]) + 2 * rules["Vn_c1"], dbu, "a strap and its end caps")
    pitch = database_units(pitch, dbu, "the Metal2 pitch")
    offset = database_units(offset, dbu, "the Metal2 offset")
    row = database_units(row_um, dbu, "the row height")

    if len(boxes[OUTLINE]) != 1:
        raise UnusableInput(f"{gds} holds {len(boxes[OUTLINE])} outline shapes on 189/4, where one is expected")
    outline = boxes[OUTLINE][0]
    if outline[:2] != (0, 0):
        raise UnusableInput(f"the outline of {gds} starts at ({um(outline[0])}, {um(outline[1])}), not at (0, 0)")
    height = outline[3]

    # Rails
    # A power grid's via stack on a rail carries a Metal2 pad as wide as the
    # rail, so the pin keeps Mn.b from the rail's width at each edge.
    rails = {}
    for name, edge in (("bottom", 0), ("top", height)):
        found = [box for box in boxes[METAL1]
                 if box[0] <= 0 and box[2] >= outline[2] and box[1] < edge < box[3] and box[1] + box[3] == 2 * edge]
        if len(found) != 1:
            raise UnusableInput(f"{gds} holds {len(found)} Metal1 rails centred on the {name} edge, where one is expected")
        rails[name] = found[0][3] - edge

    results = [(False, problem) for problem in problems]

    # Pin rectangles
    labels = [text for text in texts if text[0] == pin_name]
    if not labels:
        results.append((False, f"no {pin_name} label in {cell}"))
    pins, label_faults = set(), len(results)
    for _, layer, x, y in labels:
        where = f"{pin_name} label at ({um(x)}, {um(y)})"
        if layer != METAL2_TEXT:
            results.append((False, f"the {where} is on {layer[0]}/{layer[1]}, not on the Metal2 text layer 10/25"))
            continue
        carriers = [box for box in boxes[METAL2] if contains(box, x, y)]
        if not carriers:
            results.append((False, f"the {where} lies on no Metal2 shape"))
        for box in carriers:
            if any(covers(purpose, box) for purpose in boxes[PIN_PURPOSE]):
                pins.add(box)
            else:
                results.append((False, f"the Metal2 shape {span(box[0], box[2])} x {span(box[1], box[3])} "
                                       f"under the {where} has no pin shape 10/2 over it"))
    if labels and len(results) == label_faults:
        results.append((True, f"every {pin_name} label ({len(labels)}) lies on Metal2 under a pin shape 10/2"))

    if height == row:
        results.append((True, f"the outline height {um(height)} is the row height"))
    else:
        results.append((False, f"the outline height {um(height)} is not the row height {um(row)}"))

    if len(pins) != 1:
        results.append((False, f"found {len(pins)} {pin_name} pin rectangles, where exactly one is expected"))
        for item in ("the track grid", "the bottom clearance", "the top clearance",
                     "the strap landing as drawn (N)", "the strap landing mirrored (FS)", "the Via1"):
            results.append((False, f"{item} is not checked without exactly one pin rectangle"))
        return results
    x0, y0, x1, y1 = pins.pop()
    results.append((True, f"exactly one {pin_name} pin rectangle, {span(x0, x1)} x {span(y0, y1)}"))

    # Track and edges
    # Doubled coordinates keep a half-unit centre or limit exact.
    centre = f"the pin centre x {um((x0 + x1) / 2)}"
    if (x0 + x1 - 2 * offset) % (2 * pitch) == 0:
        results.append((True, f"{centre} is on the Metal2 track grid (pitch {um(pitch)}, offset {um(offset)})"))
    else:
        results.append((False, f"{centre} is off the Metal2 track grid (pitch {um(pitch)}, offset {um(offset)})"))

    for name, clearance in (("bottom", y0), ("top", height - y1)):
        least = rails[name] + space
        text = f"the pin {name} is {um(clearance)} from the outline edge, against half the rail plus Mn_b = {um(least)}"
        results.append((clearance >= least, text))

    # Strap landing
    # The strap lies at the row's mid-height. Mirroring maps the pin to height - y.
    low, high = (row - landing) / 2, (row + landing) / 2
    for name, bottom, top in (("as drawn (N)", y0, y1), ("mirrored (FS)", height - y1, height - y0)):
        good = 2 * bottom <= row - landing and 2 * top >= row + landing
        verb = "covers" if good else "does not cover"
        results.append((good, f"{name} the pin spans {span(bottom, top)} and {verb} the strap landing {span(low, high)}"))

    vias = [box for box in boxes[VIA1] if covers((x0, y0, x1, y1), box)]
    if vias:
        results.append((True, f"{len(vias)} Via1 inside the pin rectangle"))
    else:
        results.append((False, "no Via1 inside the pin rectangle"))
    return results


def main(arguments):
    parser = argparse.ArgumentParser(description="Read back the VDDL pin of a cell GDS.")
    parser.add_argument("gds")
    parser.add_argument("--pin", default="VDDL")
    parser.add_argument("--site", default=SITE_LEF, help="site LEF that gives the row height")
    options = parser.parse_args(arguments)
    try:
        results = check(options.gds, options.pin, options.site)
    except UnusableInput as error:
        print(f"FAIL: {error}")
        return UNUSABLE
    for good, text in results:
        print(f"{'ok' if good else 'FAIL'}: {text}")
    return PASS if all(good for good, _ in results) else FAIL


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
