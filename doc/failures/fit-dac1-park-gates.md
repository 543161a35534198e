# Fit: dac1 column 0.5 % low behind the park gates (fixed)

## What failed

The DC recovery at tt read about 0.5 % of the reading short of the input. Plus 0.45 full scale
read 0.13429 V for 0.135 V (0.236 % of full scale) and -0.9 full scale read 0.473 % of full
scale off, against a limit of 0.3 %. The reading is almost exactly -kappa1 times the mean of s1,
and the fitted kappa1 was 0.5 % smaller than the one the conversion sees.

## Cause

The fit runs with the DAC parked, so the dac1 excitation (a series source at each Rdac end)
drives the 630 kOhm Rdac string from behind the park transmission gates. At tt these gates and
vcm show 3.03 kOhm, so only 0.99521 of the excitation reaches the Rdac ends and the fitted dac1
column is per volt of the source, not per volt at the Rdac ends. The level run measures the
driver swing at the Rdac ends under a 630 kOhm load, which already holds the drop across the
drivers (0.2 mV of 0.6 V). Gamma, the product of the two, was therefore low by the ratio of the
park-gate resistance to Rdac, about 0.48 %.

A conversion at +0.45 full scale, with the Rdac ends and the last Rdac units saved, separates the
parts of the path (tt, schematic, 600 periods after ready). The currents are per side, and the
string is 630.02 kOhm from the AC run.

| Quantity | Value |
|---|---|
| Mean of the s1 decisions | 0.33333 |
| Level times the mean of s1 | 0.199934 V |
| Mean of (dp - dn) / 2 | 0.199990 V |
| Mean current into the virtual ground, from the last units | 317.49 nA |
| Current predicted by the old fit | 315.83 nA |
| Current predicted by the referred fit | 317.35 nA |

The voltage at the Rdac ends follows the level and the decisions to within 0.03 %, so the edges,
the break-before-make gaps and the comparator delay add only that much charge. The
current that reaches the virtual ground is 1.0053 of what the old fit predicts and
1.0005 of what the referred fit predicts.

## Fix

Every AC run of the fit also writes half of the differential drive left at the Rdac ends,
(v(dp_rc) - v(dn_rc)) / 2, and the fit divides the dac1 response by it at each frequency before
the least-squares solve. The dac1 column is then per volt at the Rdac ends, the same node at
which the level is measured. The park gates stay in the loop, so the operating point and the
load on the virtual grounds are those of the parked fixture as before.

At tt the fitted kappa1 moved from -0.40174 V to -0.40367 V. Beta1, beta2, kappa2 and alpha did
not change, and the misfit moved from 1.424 % to 1.431 %.

| DC input (FS) | Before | After |
|---|---|---|
| +0.45 | 0.236 % | 0.026 % |
| -0.9 | 0.473 % | 0.040 % |

The figures are errors in per cent of full scale, from the schematic at tt. The -0.9 figure
comes from `signoff sim signoff/tekra.toml dc --corner tt --at udc=-0.9` with the fix. The +0.45
figure comes from the saved-node copy of the same conversion deck, read back through the
referred fit, and the same record reads 0.240 % through the old fit.
