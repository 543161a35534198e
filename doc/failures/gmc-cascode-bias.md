# gmc: load cascodes starved by a short shift resistor (fixed)

## What failed

In the first operating point at tt the outputs of gmc sat at 0.13 V instead of vcm1 (0.75 V). The CMFB had driven the load gates as far as it could, and the load devices (XMp1, XMp2) were left with about 30 mV across them.

## Cause

The cascode gate bias was the replica diode XMpd less a drop across XRsh. XRsh was drawn 70 um long, about 36 kOhm, so the shift was 36 mV where 150 mV was meant. The cascodes then held their sources almost at vdd and the load devices went into triode.

A longer resistor (330 um, about 170 kOhm) fixed tt, but a resistor drop follows the resistor corner and not the loads' saturation voltage. res_wcs is about 1.2 times res_bcs, so a length sized for the fast corner took the room that the slow corner needs.

## Fix

XMpd and XRsh are replaced by one PMOS diode in strong inversion (1 um by 4 um at about 0.6 uA). The loads keep the diode's gate-source voltage less the cascode's, and both follow process and temperature. With the folded input stage (gmc-input-headroom.md) the cascodes carry 2.4 uA at rest. At x1 = 0, Vds - Vdsat of the loads is 63, 70 and 56 mV at tt, slow and fast, and of the cascodes 43, 58 and 41 mV with x2 at plus and minus 0.2 V. The diode and its sink were sized for that balance, and the sink is 4 um long against its leakage in power-down.
