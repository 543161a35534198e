# ota: x1 common mode moves with a large differential swing (fixed)

## What failed

In the start-up run, once rst fell and x1 integrated a 0.9 full-scale input with the DACs parked, the x1 common mode left the 30 mV band around vcm1 when the differential x1 passed about 0.2 V.

| Corner | Largest error, abs(x1) below 0.1 V | below 0.2 V | below 0.3 V |
|---|---|---|---|
| tt | 13 mV | 27 mV | 57 mV |
| slow | 10 mV | 30 mV | 73 mV |
| fast | 14 mV | 23 mV | 43 mV |

The DC bench ota_swing (int1 closed at DC by 21 MOhm across each C1, loaded by gmc and comparator 1) showed the same. At slow the outputs sat at 0.411 and 0.711 V at x1 = -0.3 V.

| Corner | Error at x1 = 0 | worst within 0.3 V | worst within 0.4 V |
|---|---|---|---|
| tt | -17.0 mV | 97.0 mV | 146.9 mV |
| slow | -14.3 mV | 109.7 mV | 159.8 mV |
| fast | -18.6 mV | 84.3 mV | 133.5 mV |

At 0.3 V differential x1 is expected in conversion at 0.9 full scale.

## Cause

Each output had its own CMFB pair (XMc1 to XMc4, 4 um by 1 um on a 2 uA tail, no degeneration). The pairs run in weak inversion and are fully steered at about 50 mV per side. Beyond that, one pair takes its whole tail into cmx and the other none, so the sum no longer moves with the lower output. The CMFB then follows the higher output, and the common mode falls by about half of the swing beyond 50 mV per side.

## Fix

x1p and x1n are averaged onto one node (cma) through two matched 1.05 MOhm rppd resistors, each bypassed by a 0.3 pF cap_cmim, and cma drives one undegenerated pair on a 4 uA tail. The pair sees only the common mode, so it stays in its linear range at any differential swing. The averaging resistors load the outputs, and at 1.05 MOhm they cost the OTA 1.0 to 1.7 dB of DC gain (65.0 to 65.5 dB before). Degenerating the two pairs instead would have divided their Gm by four or five and multiplied the static error as much.

The bypass caps are needed because the averaging node would otherwise put a pole near the 1 MHz CM crossing. With 0.15 pF the CM phase margin was 58 to 64 deg, and 0.3 pF brings it to 67 to 72 deg.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| x1 common mode error, worst over x1 within 0.3 V | 1.6 mV | 2.1 mV | 0.3 mV | ota_swing (cm_error_mv) |
| same within 0.4 V (0.2 V per side) | 1.6 mV | 2.1 mV | 0.3 mV | ota_swing (cm_error_wide_mv) |
| error at x1 = 0 | -1.6 mV | -2.1 mV | -0.3 mV | ota_swing (cm_offset_mv) |
| OTA DC gain, x1 near 0 | 64.0 dB | 64.4 dB | 63.3 dB | ota_swing (ota_gain_db) |
| CM loop phase margin | 69.6 deg | 71.8 deg | 67.4 deg | ota_cm |
| differential loop phase margin | 70.8 deg | 83.6 deg | 63.7 deg | ota_loop |
| int1 noise at 85 C | 78.60 dB | 78.20 dB | 79.04 dB | noise |

The project row ota_cm_swing holds the first line to 20 mV at every corner.

## Start-up

Each averaging resistor carries about 0.2 pF of distributed capacitance to the substrate, so cma lags the x1 common mode while x1 rises from vss after enable. In the wakeup run at slow the x1 common mode now overshoots vcm1 by about 125 mV just before rst falls (17 mV before), and it is inside 0.1 V of vcm1 2.62 us after en instead of 2.21 us. Ready follows at 3.98 us. Bypass caps of 0.6 pF brought that to 2.48 us, which supports the cause, but cost 2.6 to 3 deg of the OTA loop phase margin, so we kept 0.3 pF.

| Corner | x1 common mode inside 0.1 V after en | ready after en |
|---|---|---|
| tt | 1.69 us | 3.98 us |
| slow | 2.62 us | 3.98 us |
| fast | 1.56 us | 3.98 us |

