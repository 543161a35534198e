# daci: steered sink limits the int2 DC gain

## What failed

With the first daci the int2 DC gain at tt was 148, against a target above 200. The sink halves were the lowest resistance on each output (about 9 MOhm per half from the operating point).

## Cause

The cascode gate was a single diode-connected device, which left only 0.15 V across the tails. The tails sat at the edge of saturation (saturation voltage 0.17 V) and the 1 um cascodes had little gain.

## Fix

A 300 kOhm rppd resistor above the cascode bias diode raises the cascode gate by 0.15 V, so the tails see about 0.3 V at tt and 0.23 V at the slow corner. The cascodes are 2 um long. The int2 DC gain rose to 178 at tt with the same gmc.
