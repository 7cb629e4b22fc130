# ----------------------------------------------------------------------------
# fq_bias_rppd.py -- rppd cells of fq_bias from the kit's KLayout PCell
# ----------------------------------------------------------------------------
# Magic's own rppd leaves EXTBlock out of the GDS that it writes, so the two
# resistors come from SG13_dev and are read into Magic read-only. Each is
# turned to lie along x, with its lower left corner at the origin.
#
#   klayout -zz -r layout/fq_bias_rppd.py   (KLAYOUT_PATH set to the kit's klayout)

import os

import pya

RESISTORS = {"fq_bias_rshift": "44u", "fq_bias_rcasc": "36u"}

layout = pya.Layout()
layout.technology_name = "sg13g2"

for name, length in RESISTORS.items():
    device = layout.create_cell("rppd", "SG13_dev", {"w": "4u", "l": length, "b": "0"})
    if device is None:
        raise SystemExit("fq_bias_rppd: SG13_dev rppd is not available")
    cell = layout.create_cell(name)
    turn = pya.DCplxTrans(1.0, 90.0, False, 0.0, 0.0)
    box = device.dbbox().transformed(turn)
    place = pya.DCplxTrans(1.0, 90.0, False, -box.left, -box.bottom)
    cell.insert(pya.DCellInstArray(device.cell_index(), place))
    cell.flatten(True)

for cell in list(layout.top_cells()):
    if cell.name not in RESISTORS:
        layout.delete_cell(cell.cell_index())

target = os.path.join(os.getcwd(), "build", "layout")
os.makedirs(target, exist_ok=True)
layout.write(os.path.join(target, "fq_bias_rppd.gds"))
