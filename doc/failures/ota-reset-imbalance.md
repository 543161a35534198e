# ota: x1 parks near vdd in reset at slow with a full-scale input (fixed)

## What failed

At the slow corner, with rst held high and the input at plus or minus 0.9 full scale, the x1 common mode settled at 1.038 V instead of vcm1 (0.675 V) and stayed there. With the input at vcm the same run settled 13 mV below vcm1.

## Cause

In reset the input current of about 0.64 uA flows from vgp to vgn through the virtual-ground reset gate of int1_rc. At 1.08 V and -40 C both halves of that gate (1 um each) are near threshold at mid-rail. We measured vgp - vgn = 54 mV, about 84 kOhm. The differential loop is open during reset, so this input steered the first stage to 10.4 uA against 4.5 uA. The outp half then needed more load current than the fixed load and the CMFB load together could give, and the outp output device held both shorted outputs near vdd. The CMFB acts on both halves equally and cannot correct a differential deficit.

## Fix

Both halves of the virtual-ground gate in int1_rc are now 10 um by 0.13 um. In the start-up run (bias, int1, 0.3 pF per x1 node, rst high until 2.25 us after en) the drop across the gate late in reset is:

| Corner | vgp - vgn at 0.9 full scale |
|---|---|
| tt | 0.36 mV |
| slow | 2.2 mV |
| fast | 0.14 mV |

The two halves stay the same size, so their charge lands as common mode on vgp and vgn when rst falls. The x1 gate (2 um per half) was left as it is. It leaves x1 at 41 mV differential at the end of reset at slow (4 mV at tt), well inside the state bound.

We have not measured the off-leakage of the wider gate separately. In conversion vgp and vgn sit within a few mV of each other, so the gate carries almost no current when off.
