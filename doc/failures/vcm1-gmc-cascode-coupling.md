# vcm1 follows the gmc cascode sources in conversion (fixed)

## What fails

At the fast corner and minus full scale, wakeup_valid reads 645.6 ns (limit 0). The late check is vcm1, and vcm with it, not the states or the x1 and x2 common modes. Both leave their 10 mV band around the final value in bursts during conversion, long after the start-up has settled.

| Window after en (fast, -0.9333 FS) | vcm1 off its final value | vcm off its final value |
|---|---|---|
| 1.85 to 2.10 us (start-up, before comp_en) | +47 to +71 mV | +60 to +90 mV |
| 3.10 to 3.35 us | -14.1 to +4.3 mV | -10.6 to +2.6 mV |
| 3.35 to 4.35 us | -8.9 to +2.4 mV | -6.6 to +1.3 mV |
| 4.60 to 4.85 us | -13.2 to +3.8 mV | -9.9 to +2.3 mV |
| 4.85 to 5.35 us | -5.1 to +1.4 mV | -4.0 to +0.5 mV |

vcm1 is last out of its band 4.62 us after en, and ready comes at 3.975 us. At plus full scale the bursts stay inside the band at fast (vcm1 settled 2.33 us after en), and at tt and slow both polarities pass. The figures come from the schematic, from `signoff sim signoff/tekra.toml wakeup --corner fast` and from the same deck rerun at minus full scale with every node saved.

## Cause

vcm1 is a divider tap of about 200 kOhm with no decoupling, and it drives the gates of the gmc cascodes XMc1 and XMc2 (48 um by 4 um each, together a few picofarads of gate capacitance). In conversion vcm1 tracks the mean of their sources d1 and d2 with a correlation of 0.986 and a ratio of 1.04 after 2.5 us, and that mean moves by about 19 mV with the states of the loop. The divider restores vcm1 with a time constant of the order of half a microsecond, longer than one excursion, so the bursts repeat with the loop's cycle at full scale and do not settle. vcm rides with vcm1 through the divider.

A longer wait before ready would not help, because the bursts recur about every 1.5 us after ready.

To confirm the path we reran the same deck at fast and minus full scale in a scratch copy with a 80 um by 80 um cap_cmim (about 10 pF) from vcm1 to vss. The bursts were gone, but vcm1 then recovered from its start-up excursion with a time constant of about 1 us. It was still 15.5 to 9.5 mV low 3.6 to 4.1 us after en and left its band for the last time 4.04 us after en, later than ready. A decoupling capacitor alone therefore moves the failure into the start-up.

## Fix

The divider that sets vcm and vcm1 now has 26 kOhm segments (rppd 2 um wide) instead of 105 kOhm,
so vcm1 sees about 50 kOhm instead of 200 kOhm, and its time constant with the cascode gates
falls by four. The divider draws 5.5 uA at 1.2 V instead of 1.4 uA, and its power-down switches
are twice as wide to keep their share of the divider. A separate bias for the cascode gates was
the other option, and it stays open if the margin is needed later.

With the change, `signoff sim signoff/tekra.toml wakeup --corner fast` reads early_ready_ns 0 at
both polarities, with vcm last out of its band 2.23 us after en and ready at 3.975 us. The
power-down current at fast is 0.652 uA from `signoff sim` and 0.651 uA in the sign-off (0.638 uA before the change).

## Later change

The gmc input stage is now a folded cascode (gmc-input-headroom.md), and its NMOS cascodes are
gone. vcm1 now drives only the two reference gates of the gmc CMFB and the OTA's, so the path
described above no longer exists. The lower divider impedance was kept.
