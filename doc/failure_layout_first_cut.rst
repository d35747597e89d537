Layout first cut
================

1 Failures
----------

The first whole drawing of layout/regard.tcl matched the schematic in LVS but had 163 DRC
errors in the kit's KLayout deck: 154 Metal2 spacings, 8 Metal1 areas and 1 Metal4 area.
Later, when the bias string changed from 45 um to 65 um bars, LVS found the wake-up
capacitor's top plate cut from vdd (26 nets in the layout against 25 in the schematic).

2 Causes
--------

Each resistor end took a 0.3 um Metal2 stub toward its channel, and the stubs of
neighbouring bars, 0.9 um apart, came closer than the Metal2 spacing beside the bar links.
Short Metal1 and Metal4 pieces (gate pins and one track end) fell under the least area.

The channel above the resistor band was placed from the top of the detector ladder alone.
With the longer bias bars the bias array rose above the ladder, so the channel and the vdd
strap's end landed inside it and the capacitor's TopMetal1 reached a Metal5 piece that was
not the strap.

3 Fixes
-------

A resistor end is now a Metal2 pad of the least area with the via straight on it, and a
gate pin rises 0.7 um clear of the gate contact. The gate tie of the hysteresis loads moved
above the bias array. The channel above the resistors is placed from the higher of the two
arrays. `signoff run signoff/regard_layout.toml` then gave zero DRC errors and an LVS match.
