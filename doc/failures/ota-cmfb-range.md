# ota: CMFB cannot pull the outputs down from near vdd (fixed)

## What failed

With the load gate left free in power-down, the start-up run (int1 with bias, rst high, input at +0.9 full scale) at tt ended with x1 at 1.187 V common mode. With every bias final, cmx sat at 0.46 V. Later runs with the reset gate fixed still showed the common mode rising to about 1.0 V after enable and coming down at only 0.15 to 0.3 V/us.

## Cause

The CMFB sense devices drain into cmx. Once an output is above about cmx + Vtn, the sense device is in triode, its tail node follows cmx, and the reference device at vcm1 turns on again. cmx therefore cannot fall below about vcm1 minus the reference device's Vgs (0.45 V at tt, 0.36 V at slow). With the CMFB loads and diode at 4 um by 4 um and 60 kOhm of degeneration, cmx sat at about 0.50 V at tt in normal operation, so only about 50 mV of travel was left above that floor. The CMFB load then reached only about 2.3 uA against its 2 uA operating point, and the first stage had almost no spare current to pull s1 back up.

The excursion itself comes from the virtual grounds. The outputs rise from vss after enable, and C1 carries the step onto vgp and vgn (up to 1.04 V at tt), which then relax through Rin and Rdac over about 0.5 us. This lifts the first-stage tail with them and holds s1 low.

## Fix

The CMFB loads are 20 um by 1 um and the CMFB diodes 22 um by 1 um (W/L from 1 to 20), with 40 kOhm of degeneration instead of 60 kOhm. cmx now sits well above its floor, so the CMFB load can roughly double when the outputs are high.

The same floor holds for the averaging CMFB that replaced the two sense pairs (ota-cm-large-swing.md), because the one pair still drains into cmx and its reference device still sits at vcm1. Its diode is now three 10 um by 1 um fingers on two 20 kOhm units, and in the ota_swing bench cmx sits at 0.56 V (slow), 0.77 V (tt) and 0.98 V (fast) above a sense tail at 0.31, 0.46 and 0.61 V.

The output-high clamp of the earlier attempt (a PMOS pair on the outputs feeding a mirror onto cmx) was removed. With the wider CMFB it made no difference to start-up, and its reference branch raised the power-down current at fast from 0.10 uA to 0.27 uA.

| Corner | ota_cm phase margin | int1 noise at 85 C (snr_db) |
|---|---|---|
| tt | 74.2 deg | 78.60 dB |
| slow | 75.7 deg | 78.20 dB |
| fast | 72.9 deg | 79.04 dB |

The noise figure at slow dropped from 78.32 dB to 78.20 dB, because the CMFB loads are less degenerated. This is now the smallest margin of the block (0.2 dB).

## Tried

| Change | Result |
|---|---|
| A PMOS mirror of the reference current pushing half (or three quarters) of it into cmx | no change in start-up, ota_cm phase margin down to 50 deg (34 deg) at fast |
| CMFB loads and diodes 12 um by 2 um, 60 kOhm | common mode within 30 mV 1.54 us (fast) to 2.06 us (slow) after en |
| 20 um by 1 um, 60 kOhm | 1.44 us (fast) to 1.79 us (slow) |
| 40 um by 1 um in two fingers, 60 kOhm | 1.43 us to 1.75 us |
| 20 um by 1 um, 40 kOhm | 1.39 us to 1.58 us (kept) |
