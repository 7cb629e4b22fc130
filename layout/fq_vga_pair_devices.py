# ----------------------------------------------------------------------------
# fq_vga_pair_devices.py -- VGA pair device cells from the kit's PCells
# ----------------------------------------------------------------------------
# Called by fq_vga_pair.tcl with -rd cells="NAME PCELL KEY=VALUE ...;..." and
# -rd out=GDS. Every cell keeps the PCell's origin, except a resistor named
# *_h, which is turned to lie along x with its lower left corner at the origin.
# A transistor named *_t keeps only the lower half of its emitter Metal2 and
# Via1, to take the emitter plate away from the collector pad.

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
names = []

# Metal2 (10/0, pin 10/2) and Via1 (19/0) of the emitter end 0.02 um above
# the middle of the emitter, 0.8 um from the collector pad instead of 0.24 um.
def trim(cell):
    keep = pya.Region(pya.DBox(-1.0, -1.0, 1.0, 0.02).to_itype(layout.dbu))
    keep1 = pya.Region(pya.DBox(-1.0, -1.0, 1.0, 0.50).to_itype(layout.dbu))
    for number, datatype in ((8, 0), (8, 2)):
        index = layout.find_layer(number, datatype)
        shapes = cell.shapes(index)
        region = pya.Region(shapes)
        emitter = region & pya.Region(pya.DBox(-0.4, -0.9, 0.4, 0.9).to_itype(layout.dbu))
        region = (region - emitter) + (emitter & keep1)
        shapes.clear()
        shapes.insert(region)
    for number, datatype in ((10, 0), (10, 2), (19, 0)):
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = cell.shapes(index)
        region = pya.Region(shapes) & keep
        shapes.clear()
        shapes.insert(region)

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
    if name.endswith("_t"):
        trim(cell)
    names.append(name)

for cell in list(layout.top_cells()):
    if cell.name not in names:
        layout.delete_cell(cell.cell_index())
layout.write(out)
