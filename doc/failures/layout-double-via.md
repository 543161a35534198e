# layout: a second via1 over a generated one fails V1.a (fixed)

## What failed

The probe cell passed Magic's DRC, but the kit's KLayout deck reported V1.a (via1 exactly 0.19 um) at the foot of each wide transistor's source and drain columns and at the heads of the resistors.

## Cause

The MOS generator puts via1 along every contact column that is wide enough, and the rppd generator puts one on each head. The script added its own via1 at the foot of each column. Magic merges the two contact areas and cuts one array of vias over the union, which leaves cuts of the wrong size.

## Fix

`column_down` looks up the generated via1 of the column in the cell's record and draws its own via only where there is none (the narrow columns of short devices). Resistor heads are joined from metal2 up.
