import argparse
import collections
import math
import re
import sys

import klayout.db as db


class ProofError(Exception):
    pass


# LAYER NAMES

def read_layer_names(path):
    pattern = re.compile(r"<name>\s*([^<]*?)\s+-\s+(\d+)/(\d+)\s*</name>")
    names = {}
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ProofError(f"cannot read layer names from {path}: {error.strerror}")
    for match in pattern.finditer(text):
        key = (int(match.group(2)), int(match.group(3)))
        names.setdefault(key, match.group(1))
    if not names:
        raise ProofError(f"no layer names found in {path}")
    return names


def layer_title(key, names):
    title = f"{key[0]}/{key[1]}"
    if key in names:
        title += f" {names[key]}"
    return title


# READING

def read_layout(path, side):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError with the reader's message
        raise ProofError(f"cannot read {side} {path}: {error}")
    tops = layout.top_cells()
    if not tops:
        raise ProofError(f"{side} {path} holds no cell")
    if len(tops) > 1:
        listed = ", ".join(sorted(cell.name for cell in tops))
        raise ProofError(f"{side} {path} has {len(tops)} top cells ({listed})")
    return layout, tops[0]


def common_unit(first, second):
    unit = min(first.dbu, second.dbu)
    for layout in (first, second):
        ratio = layout.dbu / unit
        if abs(ratio - round(ratio)) > 1e-9:
            raise ProofError(f"database units {first.dbu} and {second.dbu} um share no grid")
    return unit


def collect(layout, top, unit):
    scale = db.ICplxTrans(layout.dbu / unit)
    regions = {}
    shape_layers = set()
    labels = collections.Counter()

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)

        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        if not shapes.at_end():
            shape_layers.add(key)
            region = regions.setdefault(key, db.Region())
            region.insert(db.Region(top.begin_shapes_rec(index), scale))

        texts = top.begin_shapes_rec(index)
        texts.shape_flags = db.Shapes.STexts
        while not texts.at_end():
            text = texts.shape().text.transformed(scale * texts.trans())
            labels[(key, text.string, text.x, text.y)] += 1
            texts.next()

    return regions, shape_layers, labels


# REPORTING

def format_um(value, unit):
    places = max(3, math.ceil(-math.log10(unit) - 1e-9))
    return f"{value * unit:.{places}f}"


def format_box(box, unit):
    return (f"({format_um(box.left, unit)}, {format_um(box.bottom, unit)}) to "
            f"({format_um(box.right, unit)}, {format_um(box.top, unit)}) um")


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def compare(magic_path, layout_path, names):
    magic, magic_top = read_layout(magic_path, "GDS from Magic")
    drawn, drawn_top = read_layout(layout_path, "layout GDS")
    unit = common_unit(magic, drawn)

    magic_regions, magic_layers, magic_labels = collect(magic, magic_top, unit)
    drawn_regions, drawn_layers, drawn_labels = collect(drawn, drawn_top, unit)

    if not magic_layers and not drawn_layers:
        raise ProofError("nothing to compare: neither file holds a shape on any layer")
    if not magic_layers:
        raise ProofError(f"GDS from Magic {magic_path} holds no shapes")
    if not drawn_layers:
        raise ProofError(f"layout GDS {layout_path} holds no shapes")

    differences = []
    if magic_top.name != drawn_top.name:
        differences.append(f"top cell: '{magic_top.name}' from Magic, '{drawn_top.name}' in the layout GDS")

    # SHAPES
    for key in sorted(magic_layers | drawn_layers):
        ours = magic_regions.get(key, db.Region())
        theirs = drawn_regions.get(key, db.Region())
        pieces = []
        for polygon in (ours - theirs).each_merged():
            box = polygon.bbox()
            pieces.append((box.left, box.bottom, box.right, box.top, "from Magic only"))
        for polygon in (theirs - ours).each_merged():
            box = polygon.bbox()
            pieces.append((box.left, box.bottom, box.right, box.top, "in the layout GDS only"))
        title = layer_title(key, names)
        if pieces:
            pieces.sort()
            left, bottom, right, top, side = pieces[0]
            first = format_box(db.Box(left, bottom, right, top), unit)
            differences.append(f"layer {title}: {plural(len(pieces), 'differing area')}, first {first} {side}")
        elif key not in magic_layers or key not in drawn_layers:
            side = "from Magic only" if key in magic_layers else "in the layout GDS only"
            differences.append(f"layer {title}: shapes without area {side}")

    # LABELS
    label_lines = []
    for counter, other, side in ((magic_labels, drawn_labels, "from Magic only"),
                                 (drawn_labels, magic_labels, "in the layout GDS only")):
        for (key, string, x, y), count in (counter - other).items():
            label_lines.append((key, string, x, y, side, count))
    label_lines.sort()
    for key, string, x, y, side, count in label_lines:
        where = f"({format_um(x, unit)}, {format_um(y, unit)}) um"
        times = f" ({count} times)" if count > 1 else ""
        differences.append(f"label '{string}' on {layer_title(key, names)} at {where}{times} {side}")

    summary = (f"compared {len(magic_layers | drawn_layers)} layers and "
               f"{sum(magic_labels.values())} labels from Magic against "
               f"{sum(drawn_labels.values())} in the layout GDS, cell {drawn_top.name}")
    return summary, differences


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("magic_gds")
    parser.add_argument("layout_gds")
    parser.add_argument("--layer-names", required=True)
    arguments = parser.parse_args()

    try:
        names = read_layer_names(arguments.layer_names)
        summary, differences = compare(arguments.magic_gds, arguments.layout_gds, names)
    except ProofError as error:
        print(f"error: {error}")
        print("compare error")
        return 2

    print(summary)
    for line in differences:
        print(line)
    if differences:
        print(f"compare different: {plural(len(differences), 'difference')}")
        return 1
    print("compare same")
    return 0


if __name__ == "__main__":
    sys.exit(main())
