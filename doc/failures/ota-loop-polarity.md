# ota: integrator loop read as positive feedback

## What failed

The first ota_loop run gave a loop phase of -90 deg at 10 Hz and -186 deg at 100 kHz, so the loop gain in the integrator was negative in the middle of the band.

## Cause

The drains of the input pair were crossed: inp drove s1n, which feeds the outn output device. Two inverting stages from inp to the same side are needed for outp to rise with inp.

## Fix

XM1p now drains into s1p and XM1n into s1n. The bench confirms +90 deg at 10 Hz (the zero of C1 at the virtual ground) and a positive loop gain in band.
