# layout: bypass capacitors drawn at half size in the routing model (fixed)

## What failed

The 14 um bypass capacitors of the ota (XCap, XCan) came back from the layout script's geometry
reader with a 7.6 um bounding box instead of 15.2 um, so the capacitor row was placed and tapped
as if the plates were half their size.

## Cause

Magic writes a cell's .mag without the `magscale 1 2` line when every coordinate is even at the
0.005 um grid. Its coordinates are then in 0.01 um units. The reader in flow/layout.tcl always
scaled by 0.005 um. The cap_cmim cell at 14 um is such a cell; the MOS and rppd cells of the ota
were not.

## Fix

The ota's cells are made with `make_cell`, which reads the .mag again with
`read_scaled_geometry`, and that reader takes the scale from the file. `make_device` and
`read_geometry` are left as they were.
