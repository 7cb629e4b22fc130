# ----------------------------------------------------------------------------
# fq_vga_pair_devices.py -- VGA pair device cells from the kit's PCells
# ----------------------------------------------------------------------------
# Called by fq_vga_pair.tcl with -rd cells="NAME PCELL KEY=VALUE ...;..." and
# -rd out=GDS. Every cell keeps the PCell's origin, except a resistor named
# *_h, which is turned to lie along x with its lower left corner at the origin.

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
names = []

for entry in cells.split(";"):
    words = entry.split()
    if not words:
        continue
    name, pcell = words[0], words[1]
    params = {}
    for word in words[2:]:
        key, value = word.split("=")
        params[key] = int(value) if key == "Nx" else value
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"fq_vga_pair_devices: no PCell {pcell}")
    cell = layout.create_cell(name)
    place = pya.DCplxTrans()
    if name.endswith("_h"):
        turn = pya.DCplxTrans(1.0, 90.0, False, 0.0, 0.0)
        box = device.dbbox().transformed(turn)
        place = pya.DCplxTrans(1.0, 90.0, False, -box.left, -box.bottom)
    cell.insert(pya.DCellInstArray(device.cell_index(), place))
    cell.flatten(True)
    names.append(name)

for cell in list(layout.top_cells()):
    if cell.name not in names:
        layout.delete_cell(cell.cell_index())
layout.write(out)
