Macro area
==========

1 Failure
---------

The drawn macro measured 80.3 by 134.5 um, 10,798 um^2 (signoff run
signoff/regard_layout.toml, extracted layout), against the area target of 10,000 um^2 in
the architecture, section 7.

2 Cause
-------

The width was set by the PMOS row alone. It held all ten PMOS, four of them with long
channels (the hysteresis loads ML1 and ML2 and the feedback device MCP at 10 um, the
detector MD at 8 um), and its vdd tie ring reached 79.4 um, under the vdd strap. Below it
the mirror row ended at 65.9 um and the NMOS row at 44.8 um, and the resistor band with
its Metal5 trunks ended at 65.0 um, so a strip about 13 um wide right of the detector
ladder and right of the NMOS row held only wires. The height, set by the 65 um bars of the
bias string and the four wiring channels, left little to gain.

3 Fix
-----

One layout-only attempt, with the netlists, the device sizes and the matching unchanged
(the bias array, the interleaved ladder, the mirror row about its diode and the PMOS
charge mirror pair side by side):

The two PMOS of the output stage, MBP and MCP, left the PMOS row for an NWell of their
own with a vdd tie ring, 1.5 um right of the NMOS row's vss ring and beside their NMOS
partners MBN and MCN. Their gates reach channel C, where mid and por_n already ran, and
their drains and sources channel D, which gained a vdd track. Channel A lost its mid and
por_n tracks and channel B its por_n track, which only these two devices used, so the
macro also became 1.2 um lower. Both PMOS tie rings now end at 64.1 um, and the macro
width went from 80 to 70 um.

signoff run signoff/regard_layout.toml, extracted layout: 70.3 by 133.3 um, 9,369 um^2,
zero DRC errors, LVS match (91 devices, 7 ports), quiescent current 5.7-7.2 uA over the
three corners, the planted fault without the PMOS tie ring still caught by LVS, and
SIGNOFF PASS. `make rules` finds no LU.b or wide-metal spacing violation.

The Metal5 trunks, which end at 65.0 um, and the mirror row at 65.9 um now set the width;
with the vdd strap and its wide-metal spacing this floorplan allows about 68 um.
