# ota: output common mode 22 to 33 mV below vcm1 (fixed)

## What failed

After the load split, x1 settled 22 to 33 mV below vcm1 at every corner.

## Cause

The fixed load carried 6.3 to 6.5 uA instead of 6 uA (its diode sees a higher drain voltage than the loads), so the CMFB part had to fall from 2 uA to about 1.55 uA. The CMFB pair then needs a steady input difference of about 0.45 uA over its gm.

## Fix

The CMFB diodes are 10 % wider than the CMFB loads, with their degeneration scaled to match, so the pair is near balance when the load needs about 1.8 uA. The offset is now 8 to 13 mV.

## Offset with the averaging CMFB and unit resistors

The CMFB now senses the average of x1 with one pair (ota-cm-large-swing.md), and every degeneration resistor is a whole number of one straight 20 kOhm unit. The old ratio (22 um over 36 kOhm against 20 um over 40 kOhm) cannot be built from units, so the CMFB load and its diode now both sit on two units, and the ratio is set by fingers alone. XMfp is two 10 um fingers and XMcx three, which at tt puts 1.7 uA in each CMFB load for 2 uA in the diode.

The reference device's drain matters at this level. It has its own diode (XMcy) without degeneration, and its width sets how far cmy sits above cmx. We swept both diodes with the ota_swing bench:

| XMcx | XMcy | tt | slow | fast |
|---|---|---|---|---|
| 30 um | 60 um | -7.3 mV | -7.7 mV | -5.6 mV |
| 30 um | 30 um | -3.7 mV | -4.3 mV | -2.1 mV |
| 40 um | 40 um | +1.0 mV | -1.7 mV | +5.1 mV |
| 30 um | 10 um | -1.6 mV | -2.1 mV | -0.3 mV |

The last line is kept. cmy then sits 32 to 48 mV above cmx, and the static error stays within 2.1 mV at every corner. With 8 mismatch samples at tt the error at x1 = 0 has a sigma of 4.7 mV (-7.9 to +4.7 mV, 4.1 mV with the two sense pairs), and the worst error over the swing is 8.0 mV. The row is judged without mismatch.
