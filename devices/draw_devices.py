#!/usr/bin/env python3
# Draws each device of build/devices/list.tsv with the kit's KLayout PCells and
# writes devices.gds and table.tsv beside the list.
import os
import sys
import tempfile

kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402

KINDS = {"npn13G2", "rppd", "rhigh", "rsil"}
TERMINAL_TEXTS = {"C", "B", "E"}
LABEL_CELL = "ptap1_label"


def fail(message):
    sys.stderr.write("draw_devices: %s\n" % message)
    sys.exit(1)


def read_list(path):
    devices = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) < 2 or fields[1] not in KINDS:
                fail("%s:%d: expected NAME KIND PARAM=VALUE ..., got '%s'" % (path, number, line))
            params = {}
            for field in fields[2:]:
                if "=" not in field:
                    fail("%s:%d: parameter '%s' has no value" % (path, number, field))
                key, value = field.split("=", 1)
                params[key] = int(value) if key == "Nx" else value
            devices.append((fields[0], fields[1], params))
    if not devices:
        fail("%s lists no device" % path)
    return devices


def um(value, dbu):
    return "%.3f" % (value * dbu)


def box_text(box, dbu):
    return " ".join(um(v, dbu) for v in (box.left, box.bottom, box.right, box.top))


def terminals(kind, cell, layout):
    found = []
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 2:
            for shape in cell.shapes(index).each():
                if shape.is_box() or shape.is_polygon():
                    pins.append((info, shape.bbox()))
    if kind == "npn13G2":
        texts = []
        for index in layout.layer_indexes():
            if layout.get_info(index).layer == 63:
                for shape in cell.shapes(index).each():
                    if shape.is_text() and shape.text_string in TERMINAL_TEXTS:
                        texts.append((shape.text_string, shape.text_pos))
        for name, position in texts:
            owners = [(info, box) for info, box in pins if box.contains(position)]
            if len(owners) != 1:
                fail("%s: terminal %s lies on %d pin shapes" % (cell.name, name, len(owners)))
            found.append((name, owners[0][0], owners[0][1]))
        if sorted(name for name, _, _ in found) != sorted(TERMINAL_TEXTS):
            fail("%s: terminals found are %s" % (cell.name, [name for name, _, _ in found]))
    else:
        if len(pins) != 2:
            fail("%s: resistor has %d pin shapes, expected 2" % (cell.name, len(pins)))
        pins.sort(key=lambda pin: pin[1].bottom)
        found = [("A", pins[0][0], pins[0][1]), ("B", pins[1][0], pins[1][1])]
    return found


def main():
    if len(sys.argv) != 2:
        fail("usage: draw_devices.py build/devices/list.tsv")
    listing = sys.argv[1]
    folder = os.path.dirname(os.path.abspath(listing))
    devices = read_list(listing)

    # The kit's PCell library writes preprocessed modules into the temporary folder under
    # fixed names, so that parallel builds would delete each other's; each list gets its own.
    private = os.path.join(folder, "tmp")
    os.makedirs(private, exist_ok=True)
    tempfile.tempdir = private

    import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev
    if pya.Library.library_by_name("SG13_dev") is None:
        fail("the kit's PCell library SG13_dev did not load")

    layout = pya.Layout()
    layout.dbu = 0.001
    rows = []
    for name, kind, params in devices:
        pcell = layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            fail("%s: PCell %s did not draw" % (name, kind))
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        cell.flatten(True)
        if cell.bbox().empty():
            fail("%s: PCell %s drew nothing" % (name, kind))
        rows.append("device\t%s\t%s\t%s" % (name, kind, box_text(cell.bbox(), layout.dbu)))
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            region = pya.Region(cell.begin_shapes_rec(index))
            if not region.is_empty() and not region.bbox().empty():
                rows.append("layer\t%s\t%d/%d\t%s" % (name, info.layer, info.datatype,
                                                    box_text(region.bbox(), layout.dbu)))
        for terminal, info, box in terminals(kind, cell, layout):
            rows.append("terminal\t%s\t%s\t%d/%d\t%s" % (name, terminal, info.layer, info.datatype,
                                                        box_text(box, layout.dbu)))

    # keep only the flattened devices, so that Magic reads one cell for each
    for cell in list(layout.each_cell()):
        if cell.name not in {name for name, _, _ in devices}:
            layout.delete_cell(cell.cell_index())

    # The kit's KLayout LVS reads a ptap1 only where a text "sub!" on TEXT lies on the
    # strip. Magic writes no text on that layer, so the label comes in as a cell of its own.
    label = layout.create_cell(LABEL_CELL)
    label.shapes(layout.layer(63, 0)).insert(pya.Text("sub!", pya.Trans()))
    layout.write(os.path.join(folder, "devices.gds"))
    with open(os.path.join(folder, "table.tsv"), "w") as handle:
        handle.write("# written by devices/draw_devices.py from list.tsv\n")
        handle.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
