# layout: Magic flags every TopMetal1 tap on a MIM top plate (fixed)

## What failed

The first ota layout joined the Miller and bypass capacitor top plates with TopMetal1 straps that
left the plate over its edge. Magic's DRC on the flat copy reported 9 MIM.e errors (MiM cap
spacing to unrelated metal6 < 0.6 um) on every strap, and 8 TM1.b errors between two abutted
plates whose TopMetal1 was only 1.6 um apart.

## Cause

Magic builds the "unrelated metal6" layer of MIM.e with a bloat-all from the MIM contact, and that
layer comes out empty, so a strap that is part of the plate counts as unrelated. A TopMetal1
strap drawn from the plate edge rather than its middle fails the same way. Two cap_cmim cells
placed edge to edge leave their top plates 1.6 um apart, below the 1.64 um TopMetal1 space.

## Fix

- The plates of a group are joined on TopMetal2 through a TopVia2 on each plate. The group comes
  down through TopVia2, TopVia1 and Via4 on a pad 3.5 um beyond the upper edge of the first plate,
  where the TopMetal1 pad is 2 um clear of the MIM.
- The parallel Miller units are placed 1 um apart, and their bottom plates are joined by a Metal5
  bridge.
- The bottom plate is tapped through a Metal5 tab below the plate, with Via4 1 um from the plate
  edge, 1.5 um clear of the MIM.
