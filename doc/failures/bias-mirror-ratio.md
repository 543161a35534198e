# bias: output currents 12 to 19 % high

## What failed

With 4 um long mirrors, each ib output sourced 2.25 uA at tt and 2.38 uA at fast into a 2 um by 4 um diode load, against 2 uA.

## Cause

Drain-voltage error in both mirrors. The 2 uA NMOS copy sits at about 0.6 V against 0.35 V on the reference diode, and the PMOS outputs at about 0.83 V against 0.6 V on their diode.

## Fix

Both mirrors are now 8 um long, with fingers identical to their diodes. The outputs read 2.10 uA (tt), 1.99 uA (slow) and 2.18 uA (fast).
