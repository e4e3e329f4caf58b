#!/usr/bin/env python3
# python3 abutment_cases.py planted SOURCE.gds OUT.gds WIDTH
# python3 abutment_cases.py pads SOURCE.gds OUT.gds
# python3 abutment_cases.py emitter OUT.gds
import sys

import pya


def fail(message):
    sys.stderr.write("abutment_cases: %s\n" % message)
    sys.exit(1)


# A TopMetal2 plate of the kit's least width, 2.0 um, 0.9 um inside the cell's right
# side. Alone the cell stays clean, and beside its own flipped copy the two plates stand
# 1.8 um apart, below the kit's TopMetal2 spacing of 2.0 um.
def planted(source, out, width):
    layout = pya.Layout()
    layout.read(source)
    top = layout.top_cell()
    plate = pya.DBox(width - 2.9, 10.0, width - 0.9, 14.0)
    top.shapes(layout.layer(134, 0)).insert(plate)
    layout.write(out)


# The Metal5 pads of the cell's stacks on its VEE rail grown to 0.11 um from the bottom
# edge. Each stays clear of Mn.b beside its mirror image, 0.22 um away, and breaks Mn.e,
# which the kit's deck does not check between two wide pads.
def pads(source, out):
    layout = pya.Layout()
    layout.read(source)
    top = layout.top_cell()
    metal5 = layout.layer(67, 0)
    grown = 0
    for shape in list(top.shapes(metal5).each()):
        box = shape.dbbox()
        if 0.11 < box.bottom < 0.2 and box.width() > 1.0:
            top.shapes(metal5).insert(pya.DBox(box.left, 0.11, box.right, box.top))
            grown += 1
    if not grown:
        fail("%s has no Metal5 pad of a VEE stack" % source)
    layout.write(out)


# a cell of one emitter window and nothing else
def emitter(out):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("emitter")
    cell.shapes(layout.layer(33, 0)).insert(pya.DBox(0.0, 0.0, 0.07, 0.9))
    layout.write(out)


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "planted":
        planted(sys.argv[2], sys.argv[3], float(sys.argv[4]))
    elif len(sys.argv) == 4 and sys.argv[1] == "pads":
        pads(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 3 and sys.argv[1] == "emitter":
        emitter(sys.argv[2])
    else:
        fail("usage: abutment_cases.py planted SOURCE.gds OUT.gds WIDTH | pads SOURCE.gds OUT.gds | emitter OUT.gds")


if __name__ == "__main__":
    main()
