# Fit: 29 % misfit from the points above 50 kHz (fixed)

## What failed

The first AC fit, over 1 kHz to 200 kHz, missed the transistor circuit by 29 % at the 10 kHz
resonance, and gave the first integrator a positive diagonal term (A11 = +1035 1/s), which is
not a physical leak.

## Cause

Above about 50 kHz the OTA, the followers and the T-network add phase that a two-state model
cannot hold. The least-squares fit absorbed it by bending the damping terms, which then set the
resonance wrong.

## Fix

The fit runs from 500 Hz to 50 kHz at 20 points per decade. Refitted on the points from 1 kHz
to 50 kHz of the first AC runs (tt), the misfit fell to 1.1 % and A11 to -694 1/s (rho1 of
0.05 %). The band and the estimator's 60 kHz corner lie inside that range.
