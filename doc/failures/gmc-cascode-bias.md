# gmc: load cascodes starved by a short shift resistor

## What failed

In the first operating point at tt the outputs of gmc sat at 0.13 V instead of vcm1 (0.75 V). The CMFB had driven the load gates as far as it could, and the load devices (XMp1, XMp2) were left with about 30 mV across them.

## Cause

The cascode gate bias is the replica diode XMpd less a drop across XRsh. XRsh was drawn 70 um long, about 36 kOhm, so the shift was 36 mV where 150 mV was meant. The cascodes then held their sources almost at vdd and the load devices went into triode.

## Fix

XRsh is now 330 um (about 170 kOhm), which leaves about 0.14 V across each load device at tt. The load devices were also widened to 32 um so that they stay in weak inversion with a saturation voltage near 0.13 V. The output common mode is now within 16 mV of vcm1 at tt (gmc_cm bench).
