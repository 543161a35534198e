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

At first the wakeup transient started with `uic`, every node at 0 V as after power-on. That
left the power-down state of the circuit undefined, so the bias block now defines it. A
0.5 um NMOS gated by enb pulls the bottom of the open divider to vss, and with it vcm, vcm1, the
int1 network and the monitor's outputs, which follow vcm. The operating point with en low then
converges at slow, and the wakeup bench starts from it again.

In the clean-clone sign-off of 2026-12-20 the wakeup bench read ready 3.9755, 3.9758 and 3.9753
us at tt, slow and fast, with early_ready_ns 0 at both polarities, and vcm settled 2.23 us after
en at slow. The planted swapped DAC decision read 1524 ns at every corner. The power-down current
at fast rose from 0.651 to 0.701 uA, because the top switch of the divider now leaks into a
string that is held at vss.
