# gmc: int2 DC gain below 200 at the fast corner (fixed)

## What failed

The int2 DC gain (x2 per x1 at 1 Hz, gmc with daci parked and sfbuf on its T-network) was 192
at tt, 239 at slow and 124 at fast, against the plan's 200 at every corner.

## Cause

Each output saw three branches in parallel: the PMOS load under its cascode, the NMOS input
under the vcm1 cascode, and one daci half. At ff and 85 C every branch's output resistance
drops, and the NMOS cascode was left with little room because its gate sat at vcm1 (see
gmc-input-headroom.md). The input device at fast was 6 mV into triode, so that cascode added
little gain.

## Fix

The folded input stage takes the input branch off the outputs. Each output now sees only the
PMOS cascode, which looks down into the load and the input drain in parallel, and the daci half.
The CM compensation capacitors grew from 0.6 pF to 0.86 pF, because the folded branch's 2.4 uA
puts a lower pole at the load nodes and the CM phase margin at fast fell to 45 deg.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| int2 DC gain | 490 | 441 | 375 | gmc_cm (int2_dc_gain) |
| CM loop phase margin | 58.0 deg | 64.0 deg | 52.5 deg | gmc_cm (pm_deg) |
| x2 common-mode error | -5.7 mV | -22.0 mV | +7.0 mV | gmc_cm (x2_cm_error_mv) |

The output floor (XMkp, XMkn) costs about 2 % of the gain at fast, where its leakage at rest is
largest. With x2 at 0.2 V differential it adds about 0.6 nA at fast on the low side, a
conductance of the order of half that of the output itself.
