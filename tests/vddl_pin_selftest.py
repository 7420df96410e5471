#!/usr/bin/env python3
import copy
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter

from gds_readback import UnusableInput, read_shapes

PASS, FAIL, UNUSABLE = 0, 1, 2
HERE = os.path.dirname(os.path.abspath(__file__))
CHECKER = os.path.join(HERE, "vddl_pin.py")
SITE_LEF = os.path.join(os.path.dirname(HERE), "lef", "ovs_hv.lef")
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
RULES = ("grid", "Mn_a", "Mn_b", "Vn_a", "Vn_c1", "V1_a", "V1_c", "V1_c1", "M1_e_w")
NOT_CHECKED = "not checked without exactly one pin rectangle"
HIDDEN_RULE = "Vn_c1"


class KitProblem(Exception):
    pass


# KIT VALUES
# Read apart from the checker, so that a checker which reads the wrong key
# cannot agree with its own cases.
def whole_nm(value, what):
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise KitProblem(f"{what} of {value} um is not a whole nm")
    return round(nm)


def half(nm):
    if nm % 2:
        raise KitProblem(f"{nm} nm has no whole-nm half, so the cases cannot be drawn on it")
    return nm // 2


def read_kit():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitProblem("PDK_ROOT is not set")
    try:
        with open(os.path.join(root, RULE_TABLE), encoding="utf-8") as stream:
            table = json.load(stream)["drc_rules"]
        kit = {name: whole_nm(table[name], name) for name in RULES}
        with open(os.path.join(root, TECH_LEF), encoding="utf-8") as stream:
            metal2 = re.search(r"^LAYER Metal2$(.*?)^END Metal2$", stream.read(), re.M | re.S).group(1)
        kit["pitch"] = whole_nm(float(re.search(r"PITCH\s+(\S+)\s*;", metal2).group(1)), "the Metal2 pitch")
        kit["offset"] = whole_nm(float(re.search(r"OFFSET\s+(\S+)\s*;", metal2).group(1)), "the Metal2 offset")
        with open(SITE_LEF, encoding="utf-8") as stream:
            kit["row"] = whole_nm(float(re.search(r"SIZE\s+\S+\s+BY\s+(\S+)\s*;", stream.read()).group(1)),
                                  "the row height")
    except (OSError, ValueError, KeyError, AttributeError) as error:
        raise KitProblem(f"cannot read the kit's values: {error!r}")
    return kit


# CASE GEOMETRY
# The good cell is four tracks wide with its pin on the third, between
# Metal1 rails just under M1.e_w wide on both edges. The pin is Mn.a wide
# and runs from exactly half the rail plus Mn.b above the bottom edge to the
# strap landing above mid-height. Its Via1 is V1.a square at mid-height,
# over a Metal1 pad with V1.c1 end caps and V1.c at the sides.
def rail_half(kit):
    return half(kit["M1_e_w"]) - kit["grid"]


def clearance(kit):
    return rail_half(kit) + kit["Mn_b"]


def reach(kit):
    return half(max(kit["Mn_a"], kit["Vn_a"])) + kit["Vn_c1"]


def good_cell(kit):
    centre, middle = 2 * kit["pitch"] + kit["offset"], half(kit["row"])
    size = half(kit["V1_a"])
    via = (centre - size, middle - size, centre + size, middle + size)
    return {
        "outline": (0, 0, 4 * kit["pitch"], kit["row"]),
        "pins": [{
            "metal": (centre - half(kit["Mn_a"]), clearance(kit),
                      centre + half(kit["Mn_a"]), middle + reach(kit)),
            "purpose": True,
            "via": via,
            "pad": (via[0] - kit["V1_c1"], via[1] - kit["V1_c"], via[2] + kit["V1_c1"], via[3] + kit["V1_c"]),
            "label": ("VDDL", 10, 25, centre, middle),
        }],
    }


def moved(box, dx=0, dy=0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def moved_pin(pin, dx):
    text, layer, datatype, x, y = pin["label"]
    return {**pin, "metal": moved(pin["metal"], dx), "via": moved(pin["via"], dx), "pad": moved(pin["pad"], dx),
            "label": (text, layer, datatype, x + dx, y)}


def set_span(pin, bottom, top):
    pin["metal"] = (pin["metal"][0], bottom, pin["metal"][2], top)


# The strap landing is half a strap plus Vn.c1 either side of the row's
# mid-height. With an outline of the row height, as drawn and mirrored ask for
# the same span, so the two one-sided cases use an outline one grid step
# taller. The landing then lies one grid step higher in the mirrored cell.
def taller_outline(kit, cell, shift):
    middle = half(kit["row"])
    cell["outline"] = (0, 0, 4 * kit["pitch"], kit["row"] + kit["grid"])
    set_span(cell["pins"][0], middle - reach(kit) + shift, middle + reach(kit) + shift)


def top_close(kit, cell):
    x0, y0, x1, y1 = cell["pins"][0]["metal"]
    set_span(cell["pins"][0], y0, kit["row"] - clearance(kit) + kit["grid"])


def bottom_close(kit, cell):
    x0, y0, x1, y1 = cell["pins"][0]["metal"]
    set_span(cell["pins"][0], y0 - kit["grid"], y1)


def label_off_metal2(kit, cell):
    pin = cell["pins"][0]
    pin["label"] = ("VDDL", 10, 25, pin["pad"][2] - kit["grid"], half(kit["row"]))


def label_metal1_layer(kit, cell):
    pin = cell["pins"][0]
    pin["label"] = ("VDDL", 8, 25) + pin["label"][3:]


def via_off_pin(kit, cell):
    pin = cell["pins"][0]
    pin["via"], pin["pad"] = moved(pin["via"], kit["pitch"]), moved(pin["pad"], kit["pitch"])


def off_grid(kit, cell):
    cell["pins"][0] = moved_pin(cell["pins"][0], kit["grid"])


EDITS = {
    "good": lambda kit, cell: None,
    "top_close": top_close,
    "bottom_close": bottom_close,
    "mirrored_short": lambda kit, cell: taller_outline(kit, cell, 0),
    "drawn_short": lambda kit, cell: taller_outline(kit, cell, kit["grid"]),
    "off_grid": off_grid,
    "missing_label": lambda kit, cell: cell["pins"][0].update(label=None),
    "label_off_metal2": label_off_metal2,
    "label_metal1_layer": label_metal1_layer,
    "missing_via": lambda kit, cell: cell["pins"][0].update(via=None),
    "via_off_pin": via_off_pin,
    "two_pins": lambda kit, cell: cell["pins"].append(moved_pin(cell["pins"][0], kit["pitch"])),
    "no_pin_purpose": lambda kit, cell: cell["pins"][0].update(purpose=False),
    "no_outline": lambda kit, cell: cell.update(outline=None),
    "no_rails": lambda kit, cell: cell.update(rails=False),
}


def render(cell, kit):
    shapes, labels = Counter(), Counter()
    if cell["outline"]:
        shapes[(189, 4) + cell["outline"]] += 1
    if cell["outline"] and cell.get("rails", True):
        width, height, rail = cell["outline"][2], cell["outline"][3], rail_half(kit)
        shapes[(8, 0, 0, -rail, width, rail)] += 1
        shapes[(8, 0, 0, height - rail, width, height + rail)] += 1
    for pin in cell["pins"]:
        shapes[(10, 0) + pin["metal"]] += 1
        if pin["purpose"]:
            shapes[(10, 2) + pin["metal"]] += 1
        if pin["via"]:
            shapes[(19, 0) + pin["via"]] += 1
        shapes[(8, 0) + pin["pad"]] += 1
        if pin["label"]:
            labels[pin["label"]] += 1
    return shapes, labels


def render_text(cell, kit):
    shapes, labels = render(cell, kit)
    lines = [f"shape {' '.join(map(str, shape))}" for shape in shapes.elements()]
    lines += [f"label {' '.join(map(str, label))}" for label in labels.elements()]
    return "".join(line + "\n" for line in lines)


# CASES
# Case file, derivation, how the checker is run, expected status, and texts
# the report must hold. Every FAIL line of the report must hold one of them.
CASES = {
    "good": ("good.txt", "good", "plain", PASS, ["ok: exactly one VDDL pin rectangle"]),
    "top_close": ("top_close.txt", "top_close", "plain", FAIL, ["FAIL: the pin top"]),
    "bottom_close": ("bottom_close.txt", "bottom_close", "plain", FAIL, ["FAIL: the pin bottom"]),
    "mirrored_short": ("mirrored_short.txt", "mirrored_short", "plain", FAIL,
                       ["ok: as drawn (N)", "FAIL: mirrored (FS)", "FAIL: the outline height"]),
    "drawn_short": ("drawn_short.txt", "drawn_short", "plain", FAIL,
                    ["FAIL: as drawn (N)", "ok: mirrored (FS)", "FAIL: the outline height"]),
    "off_grid": ("off_grid.txt", "off_grid", "plain", FAIL, ["is off the Metal2 track grid"]),
    "missing_label": ("missing_label.txt", "missing_label", "plain", FAIL,
                      ["FAIL: no VDDL label", "FAIL: found 0 VDDL pin rectangles", NOT_CHECKED]),
    "label_off_metal2": ("label_off_metal2.txt", "label_off_metal2", "plain", FAIL,
                         ["lies on no Metal2 shape", "FAIL: found 0 VDDL pin rectangles", NOT_CHECKED]),
    "label_metal1_layer": ("label_metal1_layer.txt", "label_metal1_layer", "plain", FAIL,
                           ["is on 8/25, not on the Metal2 text layer", "FAIL: found 0 VDDL pin rectangles",
                            NOT_CHECKED]),
    "missing_via": ("missing_via.txt", "missing_via", "plain", FAIL, ["FAIL: no Via1 inside the pin rectangle"]),
    "via_off_pin": ("via_off_pin.txt", "via_off_pin", "plain", FAIL, ["FAIL: no Via1 inside the pin rectangle"]),
    "two_pins": ("two_pins.txt", "two_pins", "plain", FAIL, ["FAIL: found 2 VDDL pin rectangles", NOT_CHECKED]),
    "no_pin_purpose": ("no_pin_purpose.txt", "no_pin_purpose", "plain", FAIL,
                       ["has no pin shape 10/2", "FAIL: found 0 VDDL pin rectangles", NOT_CHECKED]),
    "no_outline": ("no_outline.txt", "no_outline", "plain", UNUSABLE, ["0 outline shapes on 189/4"]),
    "no_rails": ("no_rails.txt", "no_rails", "plain", UNUSABLE, ["0 Metal1 rails centred on the bottom edge"]),
    "garbled_line": ("garbled_line.txt", None, "plain", UNUSABLE, ["garbled_line.txt line 3 is neither"]),
    "missing_gds": ("good.txt", "good", "absent", UNUSABLE, ["absent.gds: no such file"]),
    "truncated_gds": ("good.txt", "good", "truncated", UNUSABLE, ["cannot read GDS file"]),
    "two_top_cells": ("good.txt", "good", "two_top_cells", UNUSABLE, ["holds 2 top cells"]),
    "missing_rule": ("good.txt", "good", "missing_rule", UNUSABLE, [f"has no key {HIDDEN_RULE}"]),
    "no_klayout": ("good.txt", "good", "no_klayout", UNUSABLE, ["the klayout module cannot be imported"]),
}


def derived(kit, name):
    cell = copy.deepcopy(good_cell(kit))
    EDITS[name](kit, cell)
    return cell


# The garbled case is the good case with the last number of line 3 dropped.
def check_garbled(kit, path):
    good = render_text(good_cell(kit), kit).split("\n")
    with open(path, encoding="utf-8") as stream:
        lines = stream.read().split("\n")
    expected = good[:2] + [good[2].rsplit(" ", 1)[0]] + good[3:]
    return lines == expected


def sits_where_claimed(kit, cases, name):
    path = os.path.join(cases, CASES[name][0])
    derivation = CASES[name][1]
    if derivation is None:
        return check_garbled(kit, path)
    try:
        shapes, labels = read_shapes(path)
    except UnusableInput as error:
        print(f"FAIL: {error}")
        return False
    return (shapes, labels) == render(derived(kit, derivation), kit)


# CHECKER RUNS
def write_gds(shapes, labels, path, second_top=False):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vddl_case")
    for (layer, datatype, x0, y0, x1, y1), count in shapes.items():
        for _ in range(count):
            cell.shapes(layout.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))
    for (text, layer, datatype, x, y), count in labels.items():
        for _ in range(count):
            cell.shapes(layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(x, y)))
    if second_top:
        spare = layout.create_cell("spare")
        for (layer, datatype, *box), count in shapes.items():
            if (layer, datatype) == (189, 4):
                spare.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(path)


def run_checker(gds, environment=None):
    run = subprocess.run([sys.executable, CHECKER, gds], capture_output=True, text=True, env=environment)
    return run.returncode, run.stdout + run.stderr


# The copy of the kit keeps every file the checker reads but drops one key
# from the rule table.
def kit_without_rule(work):
    root = os.environ["PDK_ROOT"]
    copy_root = os.path.join(work, "pdk")
    table_path = os.path.join(copy_root, RULE_TABLE)
    lef_path = os.path.join(copy_root, TECH_LEF)
    os.makedirs(os.path.dirname(table_path))
    os.makedirs(os.path.dirname(lef_path))
    with open(os.path.join(root, RULE_TABLE), encoding="utf-8") as stream:
        table = json.load(stream)
    del table["drc_rules"][HIDDEN_RULE]
    with open(table_path, "w", encoding="utf-8") as stream:
        json.dump(table, stream, indent=2)
    shutil.copyfile(os.path.join(root, TECH_LEF), lef_path)
    return {**os.environ, "PDK_ROOT": copy_root}


def hidden_klayout(work):
    package = os.path.join(work, "hidden", "klayout")
    os.makedirs(package)
    with open(os.path.join(package, "__init__.py"), "w", encoding="utf-8") as stream:
        stream.write('raise ImportError("klayout is hidden by vddl_pin_selftest")\n')
    path = os.pathsep.join(filter(None, [os.path.dirname(package), os.environ.get("PYTHONPATH")]))
    return {**os.environ, "PYTHONPATH": path}


def run_case(name, cases, work, good_gds):
    shapes_name, _, variant, _, _ = CASES[name]
    try:
        shapes, labels = read_shapes(os.path.join(cases, shapes_name))
    except UnusableInput as error:
        return UNUSABLE, f"FAIL: {error}\n"

    gds = os.path.join(work, f"{name}.gds")
    if variant == "plain":
        write_gds(shapes, labels, gds)
        return run_checker(gds)
    if variant == "absent":
        return run_checker(os.path.join(work, "absent.gds"))
    if variant == "truncated":
        with open(good_gds, "rb") as stream:
            head = stream.read()
        with open(gds, "wb") as stream:
            stream.write(head[:len(head) // 2])
        return run_checker(gds)
    if variant == "two_top_cells":
        write_gds(shapes, labels, gds, second_top=True)
        return run_checker(gds)
    if variant == "missing_rule":
        return run_checker(good_gds, kit_without_rule(work))
    if variant == "no_klayout":
        return run_checker(good_gds, hidden_klayout(work))
    raise ValueError(f"unknown variant {variant}")


def judge(name, report, status):
    expected, needles = CASES[name][3], CASES[name][4]
    lines = report.splitlines()
    problems = []
    if status != expected:
        problems.append(f"{name} gives status {status}, not {expected}")
    for needle in needles:
        if not any(needle in line for line in lines):
            problems.append(f"the report on {name} holds no line with {needle!r}")
    for line in lines:
        if line.startswith("FAIL:") and not any(needle in line for needle in needles):
            problems.append(f"the report on {name} holds an unexpected failure: {line}")
    return problems


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in CASES:
        print(f"usage: vddl_pin_selftest.py {{{','.join(CASES)}}} CASES_FOLDER WORK_FOLDER")
        return 1
    name, cases, work = arguments
    try:
        import klayout.db  # noqa: F401
    except ImportError as error:
        print(f"FAIL: the klayout module cannot be imported by {sys.executable}: {error}")
        return 1
    try:
        kit = read_kit()
    except KitProblem as error:
        print(f"FAIL: {error}")
        return 1

    # Case placement
    for case in sorted({"good", name}):
        if not sits_where_claimed(kit, cases, case):
            print(f"FAIL: {CASES[case][0]} does not sit where {case} claims for the kit in use")
            return 1
    print(f"ok: {CASES[name][0]} sits where {name} claims for the kit in use")

    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # The good case must pass, or a checker that always fails would pass
    # every case below.
    good_gds = os.path.join(work, "good.gds")
    write_gds(*read_shapes(os.path.join(cases, "good.txt")), good_gds)
    status, report = run_checker(good_gds)
    print(report, end="")
    if status != PASS:
        print(f"FAIL: the good case gives status {status}, not {PASS}")
        return 1

    status, report = run_case(name, cases, work, good_gds)
    print(f"--- {name}")
    print(report, end="")
    problems = judge(name, report, status)
    for problem in problems:
        print(f"FAIL: {problem}")
    if problems:
        return 1
    print(f"ok: {name} gives status {status}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
