#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys

MATCH, DIFFER, UNUSABLE = 0, 1, 2
READBACK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "gds_readback.py")

# CASES
# Shapes file, GDS variant, expected status and a text the report must hold.
CASES = {
    "reference": ("reference.txt", "plain", MATCH, "match"),
    "missing_shape": ("missing_shape.txt", "plain", DIFFER, "shape only in the GDS (1x): 1 0 335 4870 625 5870"),
    "missing_duplicate": ("missing_duplicate.txt", "plain", DIFFER, "shape only in the GDS (1x): 6 0 400 2860 560 3020"),
    "moved_shape": ("moved_shape.txt", "plain", DIFFER, "shape only in the shapes file (1x): 8 0 5 7415 965 7705"),
    "renamed_label": ("renamed_label.txt", "plain", DIFFER, "label only in the shapes file (1x): Y 8 25 480 4200"),
    "garbled_line": ("garbled_line.txt", "plain", UNUSABLE, "line 3"),
    "missing_shapes_file": ("absent.txt", "plain", UNUSABLE, "absent.txt"),
    "missing_gds": ("reference.txt", "absent", UNUSABLE, "absent.gds"),
    "not_a_rectangle": ("reference.txt", "notched", DIFFER, "not a rectangle"),
}


def parse_reference(path):
    shapes, labels = [], []
    with open(path, encoding="utf-8") as stream:
        for line in stream:
            words = line.split()
            if words[0] == "shape":
                shapes.append(tuple(map(int, words[1:])))
            elif words[0] == "label":
                labels.append((words[1],) + tuple(map(int, words[2:])))
            else:
                raise ValueError(f"{path}: unexpected line {line!r}")
    return shapes, labels


# The Activ box at (335, 2630) is drawn with a notch in its top edge, so that
# its bounding box stays the same and only the rectangle check can see it.
def write_gds(shapes, labels, path, notched):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("readback")
    for layer, datatype, x0, y0, x1, y1 in shapes:
        target = cell.shapes(layout.layer(layer, datatype))
        if notched and (layer, datatype, x0, y0) == (1, 0, 335, 2630):
            middle = (x0 + x1) // 2
            points = [(x0, y0), (x1, y0), (x1, y1), (middle + 20, y1), (middle + 20, y1 - 40),
                      (middle - 20, y1 - 40), (middle - 20, y1), (x0, y1)]
            target.insert(db.Polygon([db.Point(x, y) for x, y in points]))
        else:
            target.insert(db.Box(x0, y0, x1, y1))
    for text, layer, datatype, x, y in labels:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(path)


def readback(gds, shapes):
    run = subprocess.run([sys.executable, READBACK, gds, shapes], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in CASES:
        print(f"usage: gds_readback_selftest.py {{{','.join(CASES)}}} CASES_FOLDER WORK_FOLDER")
        return 1
    name, cases, work = arguments
    shapes_name, variant, expected, needle = CASES[name]
    try:
        import klayout.db  # noqa: F401
    except ImportError as error:
        print(f"FAIL: the klayout module cannot be imported by {sys.executable}: {error}")
        return 1

    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    reference = os.path.join(cases, "reference.txt")
    shapes, labels = parse_reference(reference)
    plain_gds = os.path.join(work, "reference.gds")
    write_gds(shapes, labels, plain_gds, notched=False)

    # The reference pair must match, or a readback that always fails would
    # pass every case below.
    status, report = readback(plain_gds, reference)
    print(report, end="")
    if status != MATCH:
        print(f"FAIL: the reference pair gives status {status}, not {MATCH}")
        return 1

    gds = {"plain": plain_gds, "absent": os.path.join(work, "absent.gds"),
           "notched": os.path.join(work, "notched.gds")}[variant]
    if variant == "notched":
        write_gds(shapes, labels, gds, notched=True)
    status, report = readback(gds, os.path.join(cases, shapes_name))
    print(f"--- {name}")
    print(report, end="")
    if status != expected:
        print(f"FAIL: {name} gives status {status}, not {expected}")
        return 1
    if needle not in report:
        print(f"FAIL: the report on {name} does not hold {needle!r}")
        return 1
    print(f"ok: {name} gives status {status}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
