#!/usr/bin/env python3
# python3 wide_space_cases.py CASE OUT.gds
import sys

import pya

METAL1 = (8, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# boxes in um as (layer, x0, y0, x1, y1); each case sits just inside or just past one limit
CASES = {
    "m5_pads_0.235": [(METAL5, 0, 0, 2, 0.715), (METAL5, 0, 0.95, 2, 1.665)],
    "m5_pads_0.240": [(METAL5, 0, 0, 2, 0.715), (METAL5, 0, 0.955, 2, 1.67)],
    "m5_run_1.005": [(METAL5, 0, 0, 2, 0.715), (METAL5, 0.995, 0.935, 2.995, 1.65)],
    "m5_run_1.000": [(METAL5, 0, 0, 2, 0.715), (METAL5, 1.0, 0.935, 3.0, 1.65)],
    "m5_wide_0.395": [(METAL5, 0, 0, 2, 0.395), (METAL5, 0, 0.615, 2, 0.815)],
    "m5_wide_0.390": [(METAL5, 0, 0, 2, 0.39), (METAL5, 0, 0.61, 2, 0.81)],
    "m1_pads_0.215": [(METAL1, 0, 0, 2, 0.5), (METAL1, 0, 0.715, 2, 1.215)],
    "m3_plates_0.595": [(METAL3, 0, 0, 11, 11), (METAL3, 0, 11.595, 11, 22.595)],
    "tm2_straps_4.995": [(TOPMETAL2, 0, 0, 10, 60), (TOPMETAL2, 14.995, 0, 24.995, 60)],
    "tm2_straps_5.000": [(TOPMETAL2, 0, 0, 10, 60), (TOPMETAL2, 15.0, 0, 25.0, 60)],
    "tm2_run_50.0": [(TOPMETAL2, 0, 0, 10, 50), (TOPMETAL2, 14.9, 0, 24.9, 50)],
    # two faults of 0.23 and 0.22 um, the nearer one first, and the same in the other order
    "m5_two_near_first": [(METAL5, 0, 0, 2, 0.715), (METAL5, 0, 0.935, 2, 1.65),
                          (METAL5, 10, 0, 12, 0.715), (METAL5, 10, 0.945, 12, 1.66)],
    "m5_two_far_first": [(METAL5, 10, 0, 12, 0.715), (METAL5, 10, 0.945, 12, 1.66),
                         (METAL5, 0, 0, 2, 0.715), (METAL5, 0, 0.935, 2, 1.65)],
}


def fail(message):
    sys.stderr.write("wide_space_cases: %s\n" % message)
    sys.exit(1)


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        fail("usage: wide_space_cases.py CASE OUT.gds, with CASE one of %s" % " ".join(sorted(CASES)))
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for (layer, datatype), x0, y0, x1, y1 in CASES[sys.argv[1]]:
        cell.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x0, y0, x1, y1))
    layout.write(sys.argv[2])


if __name__ == "__main__":
    main()
