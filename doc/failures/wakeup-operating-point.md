# Wake-up: no operating point at the slow corner (fixed)

## What failed

In the clean-clone sign-off the wakeup bench at slow gave no figure. ngspice could not find the
operating point that starts the transient: dynamic and true gmin stepping, source stepping and
the transient operating point all failed, and the run ended with "Timestep too small" at its
initial time point. tt and fast ran.

## Cause

The bench starts from power-down, with en low. The off blocks leave many nodes held only by
leakage and the 1 TOhm shunts (stack nodes, the open divider, the parked Rdac ends), and Newton
on the PSP devices, which have no voltage limiting, does not converge there at 1.08 V and
-40 C. It first showed after the divider was lowered to 26 kOhm segments. With the old switch
sizes and the new segments the operating point failed the same way, so it is not the switches.

## Fix

The wakeup transient starts with `uic`: every node at 0 V, the supply on and en low, as after
power-on. en still rises at 0.5 us. `signoff sim signoff/tekra.toml wakeup` then reads, at tt,
slow and fast, ready 3.975, 3.976 and 3.975 us and early_ready_ns 0 at both polarities. With the
planted swapped DAC decision the tt run reads 1524 ns, so the fault is still caught.
