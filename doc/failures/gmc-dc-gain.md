# gmc: int2 DC gain below 200 at the fast corner (open)

## What fails

The int2 DC gain (x2 per x1 at 1 Hz, gmc with daci parked and sfbuf on its T-network) is 192 at tt, 239 at the slow corner and 124 at the fast corner. The target is above 200 at every corner.

## Cause

Each output sees three cascoded branches in parallel: the PMOS load, the NMOS input with its degeneration, and one daci half. At 85 C and ff the output resistance of every branch drops, and the PMOS load has only about 0.14 V across its lower device.

## Next steps

- Raise the PMOS cascode shift where the slow-corner swing allows it.
- Lengthen the daci tails and the gmc input devices.
- If that is not enough, add a weak cross-coupled PMOS pair to cancel part of the output conductance, checked against the CM phase margin.
