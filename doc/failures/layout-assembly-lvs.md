# layout: netgen could not match the flat int1 assembly (fixed)

## What failed

The first LVS of the int1 assembly compared Magic's flat extraction of int1 with the flattened schematic. netgen stopped with "Networks match locally but not globally. Probably connections are swapped" at vgp and vgn, and with up, un, dp and dn unmatched as pins. A trace of the extracted netlist found every path as drawn in the schematic (up to vgp through two Rin units, dp to vgn through six Rdac units, tp to vgn through the T-network, vgp through the pair to x1p). int1_rc alone gave the same result in netgen, while the sign-off's own LVS of int1_rc passed.

## Cause

int1_rc is exactly symmetric between its two halves. netgen breaks such symmetries by property value before it uses the pin names, and the first choice it made put the two halves crosswise. The first runs also extracted all three cells in one Magic session, where int1.gds met cells already read from ota.gds and int1_rc.gds, which kept their first definition and took 14 minutes.

## Fix

- Each cell is extracted in a Magic session of its own (`EXTRACT_CELL`), with the generated device cells read flat into their leaf.
- The assembly's LVS keeps ota and int1_rc as black boxes on both sides (`flow/lvs.tcl`, netgen's `-blackbox`), so only the straps and the outer ports are compared. The leaves themselves are matched by the sign-off's LVS in `signoff/ota.toml` and `signoff/int1_rc.toml`, each of which lists both cells. The extracted assembly with x1p and x1n exchanged at the ota's outputs (an edit of the netlist, not a drawn crossing) fails this comparison.
