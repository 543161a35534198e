.subckt bias vdd vss iref en vcm vcm1 ib_ota ib_gm ib_sf ib_dac

* ENABLE
XMei enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter, long to cut its off-leakage in power-down
XMeip enb en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter, long to cut its off-leakage in power-down

* REFERENCE
* In power-down the diode is cut off from iref and iref is pulled to vdd, so a
* reference sourced from vdd stops at its compliance instead of flowing to vss.
XMsw iref en nref vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ series switch, drops about 20 mV at 5 uA
XMpu iref en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds iref at vdd in power-down
XMref nref nref vss vss sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u  $ 5 uA diode, five 2 um by 8 um fingers, long to hold the ratio over vds
XMpdn nref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the NMOS mirror gate in power-down

* PMOS MIRROR
XMn2 pbias nref vss vss sg13_lv_nmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ 2 uA, two diode fingers
XMpd pbias pbias vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 uA diode, long for matching and low leakage
XMpup pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the PMOS mirror gate in power-down
XMota ib_ota pbias vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 uA, one diode finger
XMgm ib_gm pbias vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 uA, one diode finger
XMsf ib_sf pbias vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 uA, one diode finger
XMdac ib_dac pbias vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 uA, one diode finger

* COMMON-MODE DIVIDER
* Eight 26 kOhm segments, 5.5 uA at 1.2 V: vcm1 taps five segments up, vcm four.
* vcm1 carries the CMFB reference gates of the OTA and gmc and the gates of gmc's output floor,
* whose sources move with the states, so the divider is kept low in impedance (about 50 kOhm at
* vcm1) to hold vcm1 within 10 mV.
* In power-down the taps would float, and with them the int1 network and the monitor's
* outputs, so the bottom of the string is pulled to vss.
XMdt dtop enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ about 0.5 kOhm against 210 kOhm, opens the divider in power-down
XMdb dbot en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ matches the top switch resistance so the taps stay centred
XMdpd dbot enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, carries only the leakage of the top switch in power-down
XRdt dtop vcm1 vss rppd w=2u l=206.2u b=2  $ three 26 kOhm segments above vcm1
XRdm vcm1 vcm vss rppd w=2u l=206.5u b=0  $ one 26 kOhm segment between the taps
XRdb vcm dbot vss rppd w=2u l=206.16u b=3  $ four 26 kOhm segments below vcm

.ends bias
