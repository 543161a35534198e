# ota: x1 common mode moves with a large differential swing (open)

## What fails

In the start-up run, once rst falls and x1 integrates a 0.9 full-scale input with the DACs parked, the x1 common mode leaves the 30 mV band around vcm1 when the differential x1 passes about 0.2 V.

| Corner | Largest error, abs(x1) below 0.1 V | below 0.2 V | below 0.3 V |
|---|---|---|---|
| tt | 13 mV | 27 mV | 57 mV |
| slow | 10 mV | 30 mV | 73 mV |
| fast | 14 mV | 23 mV | 43 mV |

x1 is expected to reach about 0.3 V in conversion at 0.9 full scale, and the wakeup bench holds the x1 common mode to 30 mV until the end of its run.

## Cause

Each output has its own CMFB pair with a 2 uA tail, and the pairs run in weak inversion. At 0.1 V or more per side one pair is fully steered one way and the other pair the other way, so the sum of the sense currents no longer changes with the common mode and the CMFB loses its gain. We have not checked whether the OTA before the start-up changes behaved the same way.

## Next steps

- Give the sense pairs a wider linear range (source degeneration or a larger overdrive), then recheck ota_cm phase margin and the CM offset.
