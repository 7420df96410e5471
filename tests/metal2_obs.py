#!/usr/bin/env python3
import json
import math
import os
import re
import sys

from gds_readback import UnusableInput, open_gds

PASS, FAIL, UNUSABLE = 0, 1, 2
METAL1, METAL2, PIN_PURPOSE, OUTLINE = (8, 0), (10, 0), (10, 2), (189, 4)
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RECT = re.compile(r"RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;")


def read_space():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise UnusableInput("PDK_ROOT is not set, so Mn_b cannot be read")
    path = os.path.join(root, RULE_TABLE)
    try:
        with open(path, encoding="utf-8") as stream:
            value = json.load(stream)["drc_rules"]["Mn_b"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise UnusableInput(f"cannot read Mn_b from {path}: {error!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise UnusableInput(f"{path} gives Mn_b as {value!r}")
    return value


# LEF OBSTRUCTIONS ON METAL2
def read_obstructions(path):
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise UnusableInput(f"cannot read LEF {path}: {error}")
    rects, inside, layer = [], False, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "OBS":
            inside = True
        elif inside and words[0] == "END":
            inside = False
        elif inside and words[0] == "LAYER":
            layer = words[1] if len(words) > 1 else None
        elif inside and words[0] == "RECT":
            found = RECT.fullmatch(line.strip())
            if not found:
                raise UnusableInput(f"{path} line {number} is a garbled RECT: {line.strip()}")
            if layer == "Metal2":
                rects.append(tuple(float(value) for value in found.groups()))
    return rects


def read_layout(path):
    import klayout.db as db

    layout = open_gds(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise UnusableInput(f"{path} holds {len(tops)} top cells, where one is expected")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    regions = {key: db.Region() for key in (METAL1, METAL2, PIN_PURPOSE, OUTLINE)}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key not in regions:
            continue
        for shape in top.shapes(index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
                regions[key].insert(shape.polygon)
    return layout.dbu, regions


def check(gds, lef):
    import klayout.db as db

    space_um = read_space()
    obstructions = read_obstructions(lef)
    dbu, regions = read_layout(gds)
    space = round(space_um / dbu)
    outlines = list(regions[OUTLINE].each())
    if len(outlines) != 1:
        raise UnusableInput(f"{gds} holds {len(outlines)} outline shapes on 189/4, where one is expected")
    outline = outlines[0].bbox()

    pins = regions[METAL2] & regions[PIN_PURPOSE]
    internal = (regions[METAL2] - pins).merged()
    results = []
    if internal.is_empty():
        results.append((False, f"{gds} holds no internal Metal2, so the cover of its OBS is not shown"))
        return results
    results.append((True, f"{internal.count()} internal Metal2 shapes"))

    # Cover
    obs = db.Region()
    for x0, y0, x1, y1 in obstructions:
        obs.insert(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    bare = internal - obs
    if bare.is_empty():
        results.append((True, f"the LEF's {len(obstructions)} Metal2 OBS rectangles cover every internal Metal2 shape"))
    else:
        where = ", ".join(f"({box.left * dbu:g}, {box.bottom * dbu:g})" for box in (p.bbox() for p in bare.each()))
        results.append((False, f"internal Metal2 under no OBS of the LEF at {where}"))

    # Edges
    # The rail's half width is read from the Metal1 rail on each edge.
    for name, edge in (("bottom", outline.bottom), ("top", outline.top)):
        rails = [p.bbox() for p in regions[METAL1].each()
                 if p.bbox().left <= outline.left and p.bbox().right >= outline.right and p.bbox().bottom < edge < p.bbox().top]
        if len(rails) != 1:
            raise UnusableInput(f"{gds} holds {len(rails)} Metal1 rails on the {name} edge, where one is expected")
        least = rails[0].top - edge + space
        worst = min((edge - p.bbox().top if name == "top" else p.bbox().bottom - edge) for p in internal.each())
        results.append((worst >= least, f"internal Metal2 keeps {worst * dbu:g} um from the {name} edge, "
                                        f"against half the rail plus Mn_b, {least * dbu:g} um"))
    side = math.ceil(space / 2)
    worst = min(min(p.bbox().left - outline.left, outline.right - p.bbox().right) for p in internal.each())
    results.append((worst >= side, f"internal Metal2 keeps {worst * dbu:g} um from a side, against Mn_b / 2"))

    # VDDL pin
    if not pins.is_empty():
        near = internal.separation_check(pins, space)
        results.append((near.is_empty(), f"internal Metal2 keeps Mn_b from the Metal2 pin ({near.count()} places closer)"))
    return results


def main(arguments):
    if len(arguments) != 2:
        print("usage: metal2_obs.py CELL.gds CELL.lef")
        return UNUSABLE
    try:
        import klayout.db  # noqa: F401
    except ImportError as error:
        print(f"FAIL: the klayout module cannot be imported by {sys.executable}: {error}")
        return UNUSABLE
    try:
        results = check(*arguments)
    except UnusableInput as error:
        print(f"FAIL: {error}")
        return UNUSABLE
    for good, text in results:
        print(f"{'ok' if good else 'FAIL'}: {text}")
    return PASS if all(good for good, _ in results) else FAIL


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
