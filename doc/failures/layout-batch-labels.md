# layout: label queries hang a batch Magic (fixed)

## What failed

The first layout script read each generated device's terminals with `port first`, `port next` and `findlabel` on the device cell. Under `magic -dnull` there is no window, so `findlabel` could not move the box ("The box isn't in a window on the edit cell") and the port walk never ended. The run hung until it was killed.

## Cause

Magic's label and port queries act on the box of a layout window, which a batch session does not have.

## Fix

`make_device` in `flow/layout.tcl` saves every generated cell once and reads its `.mag` text: the contact rectangles, the labels and `FIXED_BBOX`. `columns`, `port_at` and `bbox` work from that record and from the placement, with no query to Magic.
