# layout: Magic's DRC counts the generators' own small pads (fixed)

## What failed

With every resistor head joined to a metal3 track, Magic's DRC of the cell still reported Metal2 minimum area (M2.d) at both heads of each rppd, in the coordinates of the resistor's own cell. KLayout, which checks the flat shapes, reported nothing there.

## Cause

Magic checks each subcell alone and adds only the interactions at the level above. The rppd generator draws a 0.36 by 0.37 um metal2 pad on each head (0.133 um2, under the 0.144 um2 rule), and the wire that the cell above adds to it does not clear the error inside the subcell.

## Fix

`flow/layout.tcl` runs Magic's DRC on a flattened copy of each cell (ota_flat, int1_rc_flat, int1_flat), which is what the mask and the kit's KLayout deck see. The count of every rule goes to build/layout/CELL.drc, and `make layout` fails on any error.
