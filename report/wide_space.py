#!/usr/bin/env python3
# python3 report/wide_space.py GDS TOP [RULE_TABLE]
import json
import os
import sys

try:
    import pya
except ImportError as error:
    sys.stderr.write("wide_space: this Python has no klayout module: %s\n" % error)
    sys.exit(2)

# The kit's deck checks these rules as metal.sep(wide_part_of_metal), which finds a wide
# line beside a narrow one but not two wide lines that face each other. This check takes
# every space and notch of the metal instead, and keeps those where the facing part of
# either edge belongs to a wide line.
RULES = [
    # name, layer, datatype, key of space, key of width, key of run
    ("M1.e", 8, 0, "M1_e", "M1_e_w", "M1_e_cr"),
    ("M1.f", 8, 0, "M1_f", "M1_f_w", "M1_f_cr"),
] + [
    ("M%d.%s" % (metal, letter), layer, 0, "Mn_%s" % letter, "Mn_%s_w" % letter, "Mn_%s_cr" % letter)
    for metal, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
    for letter in ("e", "f")
] + [
    ("TM2.bR", 134, 0, "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
]

INDUCTOR = (27, 0)


def fail(message):
    sys.stderr.write("wide_space: %s\n" % message)
    sys.exit(2)


def default_table():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        fail("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                        "sg13g2_tech_default.json")


def read_rules(path):
    if not os.path.isfile(path):
        fail("the rule table %s is missing" % path)
    try:
        with open(path) as handle:
            table = json.load(handle)["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        fail("the rule table %s cannot be read: %s" % (path, error))
    rules = []
    for name, layer, datatype, space, width, run in RULES:
        values = []
        for key in (space, width, run):
            if key not in table:
                fail("the rule table %s has no %s for %s" % (path, key, name))
            try:
                values.append(float(table[key]))
            except (TypeError, ValueError):
                fail("the rule table %s gives %s as '%s', not a number" % (path, key, table[key]))
        rules.append((name, layer, datatype) + tuple(values))
    return rules


def read_top(path, name):
    if not os.path.isfile(path):
        fail("the layout %s is missing" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (path, error))
    tops = [cell for cell in layout.top_cells() if cell.name == name]
    if len(tops) != 1:
        fail("%s holds no top cell %s" % (path, name))
    return layout, tops[0]


def metal(layout, top, layer, datatype):
    region = pya.Region()
    index = layout.find_layer(layer, datatype)
    if index is not None:
        region = pya.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def longest_wide_part(edge, wide_edges):
    parts = pya.Edges([edge]) & wide_edges
    return max([part.length() for part in parts.each()] + [0])


# items of one rule, as (gap, centre x, centre y), in database units
def items(region, wide, space, run):
    wide_edges = wide.edges()
    found = []
    pairs = region.space_check(space, False, pya.Region.Projection, None, run + 1, None)
    for pair in pairs.each():
        if max(longest_wide_part(pair.first, wide_edges), longest_wide_part(pair.second, wide_edges)) <= run:
            continue
        box = pair.bbox()
        found.append((pair.distance(), box.center().x, box.center().y))
    return found


def main():
    if len(sys.argv) not in (3, 4):
        fail("usage: wide_space.py GDS TOP [RULE_TABLE]")
    path, name = sys.argv[1:3]
    rules = read_rules(sys.argv[3] if len(sys.argv) == 4 else default_table())
    layout, top = read_top(path, name)
    unit = layout.dbu
    inductor = metal(layout, top, *INDUCTOR)
    total = 0
    for rule, layer, datatype, space, width, run in rules:
        region = metal(layout, top, layer, datatype)
        half = int(round(width / 2.0 / unit))
        lines = region - inductor if rule == "TM2.bR" else region
        wide = lines.sized(-half).sized(half)
        found = sorted(items(region, wide, int(round(space / unit)), int(round(run / unit))))
        total += len(found)
        if found:
            print("%s: %d of 'Min. space beside a line wider than %g um, over a run of more than %g um, is %g um', "
                  "least %.3f um" % (rule, len(found), width, run, space, found[0][0] * unit))
        for gap, x, y in found:
            print("  %s %.3f um at (%.3f, %.3f)" % (rule, gap * unit, x * unit, y * unit))
    print("wide-space: %s: %d items" % (name, total))
    sys.exit(1 if total else 0)


if __name__ == "__main__":
    main()
