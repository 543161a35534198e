# gmc: no saturation margin in the input stage (fixed)

## What failed

With the NMOS cascodes gated at vcm1, each input device kept only the difference of the input
and cascode gate-source voltages, about 0.18 V, while its source followed x1 down. Vds - Vdsat
of XM1 at rest was +17 mV at tt, +41 mV at slow and -6 mV at fast. Driven by the OTA at slow,
the low-side tail fell to 0.098 V at |x1| = 0.173 V and to 0.037 V at 0.3 V against a Vdsat of
0.14 V, and the small-signal Gm2 rose to 1.86 times its value at zero before it collapsed to
0.37 times at 0.4 V.

An earlier version of the same stage had its inputs fully in triode (76 mV across them at tt)
and 7.4 uA in tails meant for 6 uA, because a single wide tail finger mirrored from a narrow
diode carried a third more than its width ratio.

## Cause

The failing device is the low-side tail, whose drain is the input's source. Its room is x1's
low side less the input gate-source voltage, and a narrow input with a high gate-source
voltage was needed only to keep the input saturated under a cascode at vcm1. A separate bias
on the cascode gates would move the input's drain, not its source. Working the stack through
at slow (x1 at 0.15 V per side, x2 at 0.1 V per side) needs an input gate-source voltage above
0.47 V for the drain and below 0.40 V for the tail, so no cascode bias closes it.

## Fix

The input stage is now a folded cascode. The input drains join the PMOS load nodes, and the
PMOS cascodes carry only the daci half (2.4 uA) less the signal current to the outputs. With
nothing stacked above the inputs, they are 40 um by 2 um near weak inversion, and the tails are
six 4 um by 2 um fingers of a new diode of the same finger (two fingers at 2 uA). The CMFB tails
and the cascode bias sink use the same finger. In weak inversion a 4 um finger mirrored from
an 8 um one carried 0.64 of its width ratio, so every sink must use the diode's finger.

The PMOS cascode gate comes from one strong-inversion diode (XMpd, 1 um by 4 um), whose
gate-source voltage less the cascode's is left across the loads. It replaces the replica diode
and the 170 kOhm shift resistor, whose drop moved with the resistor corner.

Rdeg was lengthened to 334 um to keep Gm2 at zero, and each half of C2 was trimmed to 35.4 um to
keep Gm2/C2 after the CM compensation capacitors grew (see gmc-dc-gain.md).

Gm2 clips where the signal current reaches the 2.4 uA of the folded branch, near 0.36 V of x1.
That is outside the control range, and the DAC current (4.8 uA) still exceeds it.

## Results

Vds - Vdsat from PSP (`vds` less `vdss`) in mV, int1 with the averaging CMFB driving gmc, in the
gmc_gm fixture: `signoff sim signoff/tekra.toml gmc_gm --corner C --schematic`, with the deck's
control section replaced by operating points at x1 = 0 and x1 = -0.3 and +0.3 V (trim found on
the same sweep). Device probes need `--schematic`, so this is not a row. At plus and minus 0.3 V
the figure is for the worse side.

| Device | tt rest | slow rest | fast rest | tt 0.3 V | slow 0.3 V | fast 0.3 V |
|---|---|---|---|---|---|---|
| XMt1, XMt2 (tails) | 370 | 253 | 487 | 248 | 130 | 366 |
| XM1, XM2 (inputs) | 396 | 466 | 338 | 225 | 297 | 164 |
| XMp1, XMp2 (loads) | 66 | 71 | 61 | 42 | 50 | 34 |
| XMpc1, XMpc2 (cascodes) | 144 | 163 | 136 | 110 | 132 | 98 |
| XMct1 to XMct4 (CMFB tails) | 295 | 166 | 418 | 295 | 167 | 418 |
| XMa1 to XMa4 (CMFB pairs) | 243 | 227 | 268 | 243 | 227 | 267 |
| XMcx, XMcy | 283 | 373 | 186 | 283 | 373 | 186 |
| XMbc | 462 | 316 | 624 | 462 | 316 | 624 |
| XMpd | 367 | 450 | 277 | 367 | 450 | 277 |
| XMb0 (diode) | 122 | 226 | 24 | 122 | 226 | 24 |

Every device in the signal path keeps more than 30 mV at the x1 extremes of every corner. The
diode XMb0 at fast reads 24 mV because PSP's Vdsat of a weak-inversion device comes close to
its gate-source voltage; it is a diode and cannot leave saturation. Before the averaging CMFB
the x1 common mode fell by up to 113 mV at 0.3 V, which left the slow tail 35 mV in the same
fixture. With x2 at plus and minus 0.2 V and x1 at zero from ideal sources, the cascodes kept
43, 58 and 41 mV and the loads 63, 70 and 56 mV at tt, slow and fast (run before the CMFB
change, which does not move x2). The logic devices, power-down clamps, reset switch and the
output floor are off or switches.

The gmc_gm bench reads the small-signal Gm2 over x1 from -0.3 to +0.3 V, x1 made by int1, in
the clean-clone sign-off of commit 96856d7:

| Figure | tt | slow | fast |
|---|---|---|---|
| Gm2 at x1 = 0 | 6.14 uS | 6.05 uS | 6.29 uS |
| Largest change from the value at zero (gm2_spread_pct) | 2.83 % | 3.94 % | 2.55 % |
