#------------------------------------------------------------------------------
# rhigh_layers.py  add nSD and EXTBlock to Magic's rhigh cells
#------------------------------------------------------------------------------
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), which the kit's
# DRC deck wants. They take the pSD outline, EXTBlock also the SalBlock's.
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    changed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh_"):
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            sys.exit(f"rhigh_layers.py: {path}: cell {cell.name} has no pSD")
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())
        changed += 1
    layout.write(path)
    print(f"rhigh_layers.py: {path}: {changed} rhigh cell(s)")
