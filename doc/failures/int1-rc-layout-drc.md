# int1_rc layout: DRC failures of the first drawing (fixed)

The cell is drawn by `draw_int1_rc` in flow/layout.tcl. Five kinds of DRC error came up on the way to a clean cell. LVS matched from the first run.

## C1 top plate tabs (Magic MIM.e)

### What failed

Every TopMetal1 tab from a C1 top plate down to the vgp or vgn bus gave one Magic error, "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)", on the strip of the tab between the MIM edge and the Vmim area. Ending the tab exactly at the Vmim edge did not change it.

### Cause

The rule should leave out metal6 that touches the Vmim contact. In our batch Magic it did not, even in a fresh session that held only one capacitor and one tab, so any TopMetal1 that crosses the MIM edge is flagged. We did not find out why the exemption fails.

### Fix

The top plate is reached from above. A TopVia2 sits on the Vmim area, TopMetal2 runs out to the bus, and a TopVia2, TopVia1, Via4 and Via3 stack lands on the metal3 track. TopMetal1 appears only as the pad of that stack, well away from any MIM. Magic and KLayout DRC and LVS are clean with it.

## Rings of unequal height (KLayout CntB)

### What failed

KLayout gave 348 CntB.h1, 174 CntB.a1, 169 CntB.b and 5 CntB.b2 hits along the shared ring of the 49.5 um shunt and the 1 mm T-network strip beside it, and where the 10 um, 2 um and 0.5 um reset switches were abutted. Magic was clean.

### Cause

Each generated ring carries its own row of contact bars. Where two rings of different length are abutted, their bars overlap out of step and merge into short bars and slivers. Rings of equal length, as in the resistor arrays, coincide exactly and pass.

### Fix

Devices whose rings differ in length stand 0.6 um apart, and their rings are joined by a metal1 strap.

## Bottom gate contact of the switches (Magic M1.d)

### What failed

The unused bottom gate contact of each nf 1, l 0.13 um switch was below the metal1 minimum area (0.51 um by 0.16 um is 0.082 um², the rule is 0.09 um²).

### Cause

The generator contacts the gate at both ends, and only the top contact is wired. Dropping the bottom contact (`botc 0`) is no cure, because the generator then puts the gate too close to the tap ring (pSD.i, pSD.j).

### Fix

A metal1 pad 0.6 um wide covers the bottom contact (`gate_pad`).

## Grounded dummy heads (Magic M2.d)

### What failed

The lower heads of the T-network dummies, where nothing is wired, were below the metal2 minimum area in the flat copy.

### Fix

Every dummy head that is shorted to its ring also gets a 0.36 um by 0.5 um metal2 pad (`head_to_ring`).

## Upper C1 row wiring (Magic M5.f)

### What failed

The bottom-plate wires of the upper C1 row run down a gap between the lower capacitors. With a 2 um gap and a 1 um wire they stood 0.5 um from the plates, and Magic reported M5.f.

### Cause

Metal5 wider than 10 um with a run length over 10 um needs 0.6 um to unrelated metal5. The plates are 24.95 um wide.

### Fix

The gap is 2.4 um, which leaves 0.7 um on each side of the wire.
