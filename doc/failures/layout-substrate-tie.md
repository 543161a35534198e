# layout: tap rings not tied to vss by metal (fixed)

## What failed

The first probe cell with one NMOS, one rppd and one MIM failed LVS in the sign-off: "port vss lacks 1 sg13_lv_nmos body; unmatched nets of the layout: untied_substrate".

## Cause

The vss port was drawn on the source track only. The tap rings of the generators sit on the substrate, which the extraction takes as one net of its own until metal joins it to a port.

## Fix

Every tap ring is joined to the vss tracks by metal (`ring_down`), and every PMOS well ring to vdd.
