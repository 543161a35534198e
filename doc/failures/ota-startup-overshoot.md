# ota: outputs stick near vdd after enable (open)

## What fails

In a start-up run of int1 (en and a 2 uA ib rising together at 1 us, rst high until 3 us, inputs parked at vcm), the output common mode overshoots to about vdd - 15 mV at 1.5 us and comes back below 0.8 V only at 6.6 us (tt), 7.3 us (slow) and 5.6 us (fast). At the slow corner it then swings down to about 0 V (8 to 9 us) and settles at 0.662 V only near 13 us. The fixed-load gate pb is pulled around by the first-stage swing through the load gate-drain capacitance. The wake-up row needs the states settled about 1.75 us after en.

## Cause

- In power-down the fixed-load gate (pb) is clamped to vdd. At enable it has to fall about 0.6 V with 2 uA into roughly 9 pF of load gates, which takes about 2 us.
- Meanwhile the tail pulls the first-stage outputs down, so the output devices drive x1 to vdd.
- With the sense inputs near vdd, the sense transistors of the CMFB pair sit in triode with their drains at the CMFB diode (about 0.47 V). Their tails therefore still draw about 40 % of the current through the reference side. The CMFB load then gains only 0.3 uA over the pair current, so it slews s1 back at about 0.2 V/us.

## Tried

| Change | Result |
|---|---|
| CMFB loads and diodes without degeneration, 8 um by 8 um | CM back at 3.4 us (tt), but CM phase margin fell to 41 deg |
| pb held at vss in power-down, diode cut at its supply end, so the outputs rise from vss | CM back at about 4.4 us (pb charges slowly through the degenerated diode), power-down current 0.34 uA at fast, CM offset back to 31 mV |

Neither was kept.

## Next steps

- Sense the output common mode through a divider, so the CMFB pair keeps its range up to vdd.
- Reduce the charge on pb. Options are a smaller fixed load with the pair taking more of the noise budget, or a stronger pb diode.
- Add a clamp that turns on the CMFB load fully when an output rises above about vdd - 0.25 V.
