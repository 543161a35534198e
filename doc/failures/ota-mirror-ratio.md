# ota: mirror ratios off by a third, supply current 97 uA

## What failed

The first OTA drew 97 uA at tt against a budget of about 60 uA. The 12 uA tail carried 16 uA and each 18 uA sink 36 uA.

## Cause

The tail and sinks were single wide fingers (or few fingers) mirrored from a 2 um diode. A scaling test at equal drain voltage gave these copies of a 2 um / 1 um diode at 2 uA:

| Copy (total width, fingers) | Current ratio | Expected |
|---|---|---|
| 12 um, 1 finger | 10.6 | 6 |
| 12 um, 2 fingers | 8.1 | 6 |
| 12 um, 6 fingers of 2 um | 6.0 | 6 |
| 6 um, 1 finger | 4.1 | 3 |

The narrow-width behaviour of the PSP model makes a wide finger carry far more current per micron than the 2 um diode. The drain voltage of the sinks (0.74 V against 0.30 V on the diode) added about 6 uA more at 1 um length.

## Fix

Every mirror is now built from fingers identical to its diode (NMOS 2 um by 4 um, PMOS load 12 um by 8 um), and the NMOS length went from 1 um to 4 um to reduce the effect of drain voltage. The OTA now draws 59 to 63 uA, with the 2 uA of ib included.
