# ----------------------------------------------------------------------------
# fq_vga_pair_devices.py -- VGA pair device cells from the kit's PCells
# ----------------------------------------------------------------------------
# Called by fq_vga_pair.tcl with -rd cells="NAME PCELL KEY=VALUE ...;..." and
# -rd out=GDS. Every cell keeps the PCell's origin, except a resistor named
# *_h, which is turned to lie along x with its lower left corner at the origin.
# A transistor named *_t has its emitter metal cut back from the collector
# pad, which halves the collector-to-emitter coupling of the unit.

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
names = []

# Above the middle of the emitter its Metal1 (8/0, pin 8/2) narrows from
# 0.7 to 0.3 um and ends at the top of the emitter window, 0.51 um from the
# collector pad instead of 0.24 um. Its Metal2 (10/0, pin 10/2) and Via1
# (19/0) keep only the lower half, which holds four vias.
def region(x1, y1, x2, y2):
    return pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))

def trim(cell):
    for number, datatype in ((8, 0), (8, 2)):
        shapes = cell.shapes(layout.find_layer(number, datatype))
        metal = pya.Region(shapes)
        emitter = metal & region(-0.4, -0.9, 0.4, 0.9)
        kept = (emitter & region(-0.4, -0.9, 0.4, 0.02)) + (emitter & region(-0.15, 0.02, 0.15, 0.5))
        metal = (metal - emitter) + kept
        shapes.clear()
        shapes.insert(metal)
    for number, datatype in ((10, 0), (10, 2), (19, 0)):
        shapes = cell.shapes(layout.find_layer(number, datatype))
        metal = pya.Region(shapes) & region(-1.0, -1.0, 1.0, 0.02)
        shapes.clear()
        shapes.insert(metal)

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
