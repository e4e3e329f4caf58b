#!/usr/bin/env python3
# python3 edge_metal.py CELL.gds CELL HEIGHT
import sys

import pya

# Metal2 to Metal5, whose shapes must keep away from the edges that flipped rows share
LAYERS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


def main():
    if len(sys.argv) != 4:
        sys.stderr.write("usage: edge_metal.py CELL.gds CELL HEIGHT\n")
        sys.exit(1)
    path, name, height = sys.argv[1], sys.argv[2], float(sys.argv[3])
    layout = pya.Layout()
    layout.read(path)
    tops = [cell for cell in layout.top_cells() if cell.name == name]
    if len(tops) != 1:
        sys.stderr.write("edge_metal: %s holds no top cell %s\n" % (path, name))
        sys.exit(1)
    for layer, (number, datatype) in sorted(LAYERS.items()):
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        least = None
        region = pya.Region(tops[0].begin_shapes_rec(index))
        region.merge()
        for polygon in region.each():
            box = polygon.bbox()
            for gap in (box.bottom * layout.dbu, height - box.top * layout.dbu):
                least = gap if least is None else min(least, gap)
        if least is not None:
            print("%s %.3f" % (layer, least))


if __name__ == "__main__":
    main()
