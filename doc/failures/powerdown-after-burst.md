# Power-down: supply current after a burst (fixed)

## What failed

The powerdown bench held en low from the start, so it only saw a cold part. A part that sleeps
between bursts enters power-down with its states charged. With en falling at 5 us, after a burst
at 0.9 full scale that raised ready at 4.48 us, the supply current at fast averaged 1.15 uA from
1 to 3 us after en fell, against 0.70 uA cold and a limit of 1 uA. That run already had x1
pulled to vss in power-down (XMzp and XMzn in the OTA).

## Cause

Nothing defined x2 in power-down. gmc's loads and cascodes are off and rst shorts x2p to x2n,
so x2 keeps the common mode of the burst, 0.61 V at the end of that run. x2 holds the sfbuf
followers on, their outputs (tp, tn) sat at 0.51 V, and their current ran through the T-network
arms into the virtual grounds and out through Rin into the monitor's outputs, which follow vcm
to vss.

## Fix

Two NMOS in sfbuf, gated by enb, pull x2p and x2n to en. x2 is within 2 mV of 0 V 0.1 us after
en falls at fast, and the current after the burst equals the cold one.

The pull-downs go to en rather than to vss because of their leakage while converting, when x2
sits near vcm1 (0.825 V at fast). At fast and 85 C, over 60 mismatch samples:

| Pull-down, 0.5/0.13 um | Leakage | Sigma of leakage | Conductance at x2 |
|---|---|---|---|
| to vss | 0.66 nA | 0.22 nA | 0.51 nS |
| to en | 0.90 pA | 6 fA | 3.5 pS |

int2's output conductance at fast is about 45 nS (Gm2 of 5.5 uS over a DC gain of 124). To vss,
the leakage difference of the two sides would offset x2 by 7 mV (one sigma) and add 1 % to its
output conductance. To en, the offset is 0.2 uV and the added conductance 1e-4 of int2's.
Longer NMOS leak more in this kit (0.5/0.5 um leaks 6 nA to vss), because the threshold falls
with length.

The followers' outputs are left free. With x2 at 0 V they fall through the T-network to about
0.1 V 1 us after en falls and 0.05 V later. Two more pull-downs holding tp and tn at vss were
tried. They left the followers at zero gate-source voltage, and the leakage of those long,
low-threshold devices raised the power-down current at fast from 0.68 to 0.84 uA.

| Power-down current at fast (limit 1 uA) | Before | After |
|---|---|---|
| Cold, 2 to 5 us | 0.704 uA | 0.679 uA |
| After the burst, 1 to 3 us after en falls | 1.15 uA | 0.697 uA |

The bench now prints both values of idd_ua (`signoff sim signoff/tekra.toml powerdown --corner
fast`).
