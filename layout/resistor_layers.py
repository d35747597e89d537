#------------------------------------------------------------------------------
# resistor_layers.py   Add EXTBlock and nSD to Magic's resistors
#------------------------------------------------------------------------------
"""Usage: resistor_layers.py GDS

Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD. Both are
drawn here over the pSD that Magic gives each resistor cell, as IHP's PCells do.
"""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
nsd = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)

for cell in layout.each_cell():
    if cell.name.startswith(("rppd_", "rhigh_")):
        cell.shapes(extblock).insert(cell.shapes(psd))
    if cell.name.startswith("rhigh_"):
        cell.shapes(nsd).insert(cell.shapes(psd))

layout.write(path)
