# ota: CM loop phase margin 39 to 43 deg

## What failed

With the CMFB steering the whole first-stage load, ota_cm gave 41 deg (tt), 43 deg (slow) and 39 deg (fast), with the CM loop crossing near 6.4 MHz.

## Cause

The CMFB diode drives the gates of the loads. Long loads (8 um by 2 um) put about 0.3 pF on a node with about 25 uS, a pole near 13 MHz, only twice the CM crossing.

## Fix

Only a quarter of the load current is now under CMFB control, through small devices, so the CMFB node stays light. The rest of the load is fixed from its own diode. The CM loop crosses near 1 MHz with 69 to 72 deg at every corner.
