# layout: tap contacts of abutted cells of different heights (fixed)

## What failed

With the ota's rows drawn as one abutted chain each, KLayout reported 54 Cnt.b errors (contact
space 0.18 um) at three cell boundaries: the logic switches against the boost replica, the
replica against the CMFB sense pair, and the CMFB load row against the output stage. Magic's
DRC was clean.

## Cause

Abutted cells share a tap rail, but each generator cell fills its rail with its own contact
array, centred on its own height. Cells of equal height put their contacts on the same spots.
Cells of different heights do not, and in the GDS the two arrays overlap with offset cuts.

## Fix

`abut` starts a new group 1 um away wherever the cell height changes, and every group gets its
own ring tie (to vss for NMOS and rppd, to vdd for PMOS). The n-well of the PMOS row is filled
over the whole row (`well_over`), because the steps between cells of different heights left
notches below the 0.62 um n-well space (NW.b in Magic).

## Related rule checks met on the way

- The unused lower gate contact of a logic-size device (w 0.5 to 1 um, l 0.13 um) is below the
  Metal1 area rule (M1.d). `gate_pad` paints a 0.42 by 0.215 um pad over it.
- A Metal3 track with a single stub under its own riser is below the Metal3 area rule (M3.d).
  The router draws every track at least 0.3 um long.
- With the generator's drain and source via1, the via1 on the gate contact of a logic-size device
  came too close to them (27 Magic errors, M2.b and via1 space). These devices are made with
  `viasrc 0 viadrn 0`, and the router puts its own via1 at the lower end of each column.
