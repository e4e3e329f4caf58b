#!/usr/bin/env python3
# Writes each contact and Via1 cut of every device in build/devices/devices.gds under the
# terminal whose pin holds it, for the current-density study.
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "devices"))

import draw_devices  # noqa: E402
import pya  # noqa: E402

CUTS = {(6, 0): "cont", (19, 0): "via1"}


def fail(message):
    sys.stderr.write("device_contacts: %s\n" % message)
    sys.exit(1)


def kind_of(name):
    for kind in sorted(draw_devices.KINDS):
        if name.startswith(kind + "_"):
            return kind
    return None


def main():
    if len(sys.argv) != 3:
        fail("usage: device_contacts.py DEVICES_GDS OUT_TSV")
    source, out = sys.argv[1:]
    if not os.path.isfile(source):
        fail("the device GDS %s is missing" % source)
    layout = pya.Layout()
    layout.read(source)
    dbu = layout.dbu
    rows = []
    devices = 0
    for cell in layout.each_cell():
        kind = kind_of(cell.name)
        if kind is None:
            continue
        devices += 1
        found = {}
        for terminal, _, pin in draw_devices.terminals(kind, cell, layout):
            found[terminal] = 0
            for (layer, datatype), cut in sorted(CUTS.items()):
                index = layout.find_layer(layer, datatype)
                if index is None:
                    continue
                for shape in cell.shapes(index).each():
                    box = shape.bbox()
                    if pin.contains(box.p1) and pin.contains(box.p2):
                        rows.append("contact\t%s\t%s\t%s\t%s" % (cell.name, terminal, cut,
                                                                 draw_devices.box_text(box, dbu)))
                        found[terminal] += 1
        for terminal, count in sorted(found.items()):
            if not count:
                fail("%s: terminal %s holds no contact and no Via1 cut" % (cell.name, terminal))
    if not devices:
        fail("%s holds no device" % source)
    with open(out, "w") as handle:
        handle.write("# written by report/device_contacts.py from %s\n" % source)
        handle.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
