#!/usr/bin/env python3
import os
import re
import sys
from collections import Counter

MATCH, DIFFER, UNUSABLE = 0, 1, 2
INTEGER = r"(-?\d+)"
SHAPE_LINE = re.compile(r"shape " + " ".join([INTEGER] * 6))
LABEL_LINE = re.compile(r"label (\S+) " + " ".join([INTEGER] * 4))


class UnusableInput(Exception):
    pass


def box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def read_shapes(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise UnusableInput(f"cannot read shapes file {path}: {error}")

    shapes, labels = Counter(), Counter()
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    for number, line in enumerate(lines, 1):
        shape = SHAPE_LINE.fullmatch(line)
        label = LABEL_LINE.fullmatch(line)
        if shape:
            layer, datatype, x0, y0, x1, y1 = map(int, shape.groups())
            shapes[(layer, datatype) + box(x0, y0, x1, y1)] += 1
        elif label:
            layer, datatype, x, y = map(int, label.groups()[1:])
            labels[(label.group(1), layer, datatype, x, y)] += 1
        else:
            raise UnusableInput(f"{path} line {number} is neither a shape nor a label: {line!r}")
    if not shapes:
        raise UnusableInput(f"{path} holds no shape")
    return shapes, labels


def open_gds(path):
    try:
        import klayout.db as db
    except ImportError as error:
        raise UnusableInput(f"the klayout module cannot be imported by {sys.executable}: {error}")
    if not os.path.isfile(path):
        raise UnusableInput(f"cannot read GDS file {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise UnusableInput(f"cannot read GDS file {path}: {error}")
    return layout


def read_gds(path):
    layout = open_gds(path)
    if layout.cells() != 1:
        raise UnusableInput(f"{path} holds {layout.cells()} cells, where one flat cell is expected")
    cell = layout.top_cell()
    if cell.child_instances() != 0:
        raise UnusableInput(f"{path} places instances, where one flat cell is expected")

    # Coordinates in nm from database units.
    scale = layout.dbu * 1000
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        raise UnusableInput(f"{path} has a database unit of {layout.dbu} um, not a whole nm")
    scale = round(scale)

    shapes, labels, problems = Counter(), Counter(), []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_box():
                found = shape.box
            elif shape.is_polygon() or shape.is_simple_polygon():
                polygon = shape.polygon
                if not polygon.is_box():
                    problems.append(f"a polygon on {info.layer}/{info.datatype} is not a rectangle: {polygon}")
                    continue
                found = polygon.bbox()
            elif shape.is_text():
                text = shape.text
                labels[(text.string, info.layer, info.datatype, text.x * scale, text.y * scale)] += 1
                continue
            else:
                problems.append(f"a shape on {info.layer}/{info.datatype} is neither a rectangle nor a label: {shape}")
                continue
            shapes[(info.layer, info.datatype)
                   + box(found.left * scale, found.bottom * scale, found.right * scale, found.top * scale)] += 1
    return shapes, labels, problems


def differences(kind, in_gds, in_file):
    lines = []
    for item, count in sorted((in_gds - in_file).items()):
        lines.append(f"{kind} only in the GDS ({count}x): {' '.join(map(str, item))}")
    for item, count in sorted((in_file - in_gds).items()):
        lines.append(f"{kind} only in the shapes file ({count}x): {' '.join(map(str, item))}")
    return lines


def main(arguments):
    if len(arguments) != 2:
        print("usage: gds_readback.py CELL.gds CELL_SHAPES.txt", file=sys.stderr)
        return UNUSABLE
    gds_path, shapes_path = arguments
    try:
        file_shapes, file_labels = read_shapes(shapes_path)
        gds_shapes, gds_labels, problems = read_gds(gds_path)
    except UnusableInput as error:
        print(f"FAIL: {error}")
        return UNUSABLE

    problems += differences("shape", gds_shapes, file_shapes)
    problems += differences("label", gds_labels, file_labels)
    for problem in problems:
        print(f"FAIL: {problem}")
    if problems:
        return DIFFER
    print(f"ok: {sum(gds_shapes.values())} shapes and {sum(gds_labels.values())} labels of {gds_path} match {shapes_path}")
    return MATCH


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
