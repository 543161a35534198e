# gmc: input pair in triode under the vcm1 cascode, tails over ratio

## What failed

With the NMOS cascodes gated at vcm1, the operating point at tt showed only 76 mV across the input devices (XM1, XM2), so they were in triode and the int2 DC gain was 17. The same run showed 7.4 uA in each tail where 6 uA was meant.

## Cause

- The cascode drain voltage of the input device is vcm1 less the cascode gate-source voltage, and the input source is vcm1 less the input gate-source voltage. The two devices had nearly the same gate-source voltage (0.34 V and 0.26 V), and the input source also follows x1.
- The tails were single 6 um fingers mirrored from a 2 um diode. The narrow-width shift of the threshold made the ratio 3.7 instead of 3.

## Fix

- The input devices are narrow (2 um by 1 um) and the cascodes long and wide (48 um by 4 um), so the input keeps about 0.17 V at tt and 0.16 V at the slow corner.
- The tails are three 2 um fingers, matching the diode finger. They now carry 5.9 uA.
