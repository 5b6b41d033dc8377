import sys

import klayout.db as db

# Writes a tap GDS in nm. "tap" takes the tap band set; "logic" puts the logic
# cells' bands over it, with the implant that Magic grows around each tap too;
# "edge" lets psdm reach 5 nm into the well tap.
kind, path = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case_tap")


def box(layer, datatype, x0, y0, x1, y1):
    cell.shapes(layout.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))


box(64, 20, -190, 1305, 650, 2910)               # nwell
if kind != "no_well_tap":
    box(65, 44, 135, 1520, 325, 2405)            # well tap
box(65, 44, 135, 315, 325, 850)                  # substrate tap
if kind == "logic":
    box(93, 44, 0, -190, 460, 1015)              # nsdm band of a logic cell
    box(94, 20, 0, 1355, 460, 2910)              # psdm band of a logic cell
    box(93, 44, 10, 1395, 450, 2530)             # grown around the well tap
    box(94, 20, 10, 190, 450, 975)               # grown around the substrate tap
elif kind == "edge":
    box(94, 20, 0, 190, 460, 975)
    box(94, 20, 0, 1515, 460, 1525)              # psdm sliver over the well tap's lower edge
    box(93, 44, 0, 1525, 460, 2530)
else:
    box(94, 20, 0, 190, 460, 975)
    box(93, 44, 0, 1395, 460, 2530)
layout.write(path)
