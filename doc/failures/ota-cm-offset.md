# ota: output common mode 22 to 33 mV below vcm1

## What failed

After the load split, x1 settled 22 to 33 mV below vcm1 at every corner.

## Cause

The fixed load carried 6.3 to 6.5 uA instead of 6 uA (its diode sees a higher drain voltage than the loads), so the CMFB part had to fall from 2 uA to about 1.55 uA. The CMFB pair then needs a steady input difference of about 0.45 uA over its gm.

## Fix

The CMFB diodes are 10 % wider than the CMFB loads, with their degeneration scaled to match, so the pair is near balance when the load needs about 1.8 uA. The offset is now 8 to 13 mV.
