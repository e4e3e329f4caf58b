#!/usr/bin/env python3
# python3 report/abutment_array.py PLACEMENTS GDS_FOLDER OUT.gds TOP
import os
import sys

import pya

EMITTER_WINDOW = (33, 0)

# DEF orientations as KLayout transformations, each about the cell's own origin
ORIENTATIONS = {
    "N": pya.DTrans.R0,
    "FN": pya.DTrans.M90,
    "FS": pya.DTrans.M0,
    "S": pya.DTrans.R180,
}


def fail(message):
    sys.stderr.write("abutment_array: %s\n" % message)
    sys.exit(1)


def read_placements(path):
    if not os.path.isfile(path):
        fail("the placement list %s is missing" % path)
    placements = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 4 or fields[1] not in ORIENTATIONS:
                fail("%s:%d: expected CELL ORIENTATION X Y, got '%s'" % (path, number, line))
            try:
                x, y = float(fields[2]), float(fields[3])
            except ValueError:
                fail("%s:%d: the place '%s %s' is not a number" % (path, number, fields[2], fields[3]))
            placements.append((fields[0], fields[1], x, y))
    if not placements:
        fail("%s places no cell" % path)
    return placements


# Copy each cell's tree from its own file, so that a leaf of the same name in two files
# is kept twice rather than merged into one cell that holds both.
def load_cell(layout, folder, name):
    path = os.path.join(folder, name + ".gds")
    if not os.path.isfile(path):
        fail("the layout %s is missing" % path)
    source = pya.Layout()
    try:
        source.read(path)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (path, error))
    tops = [cell for cell in source.top_cells() if cell.name == name]
    if len(tops) != 1:
        fail("%s holds no top cell %s" % (path, name))
    if abs(source.dbu - layout.dbu) > 1e-12:
        fail("%s has a database unit of %g um, not %g" % (path, source.dbu, layout.dbu))
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])
    return cell


def main():
    if len(sys.argv) != 5:
        fail("usage: abutment_array.py PLACEMENTS GDS_FOLDER OUT.gds TOP")
    placements_path, folder, out, top_name = sys.argv[1:]
    placements = read_placements(placements_path)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    cells = {}
    for name, orientation, x, y in placements:
        if name not in cells:
            cells[name] = load_cell(layout, folder, name)
        shift = pya.DVector(x, y)
        trans = pya.DCplxTrans(pya.DTrans(ORIENTATIONS[orientation], shift))
        top.insert(pya.DCellInstArray(cells[name].cell_index(), trans))

    emitters = 0
    index = layout.find_layer(*EMITTER_WINDOW)
    if index is not None:
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            emitters += 1
            shapes.next()
    layout.write(out)
    print("emitters %d" % emitters)


if __name__ == "__main__":
    main()
