.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm1 ib en

* ENABLE
XMei enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter, no static load
XMeip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter, no static load
XMpdb ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the NMOS mirror gates in power-down
XMpdx cmx en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the CMFB gates in power-down
XMpdp s1p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the output stage off in power-down
XMpdn s1n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the output stage off in power-down
* x1 is emptied into en, as x2 is in sfbuf. While converting, the source sits above x1 and
* the device leaks picoamperes, against 0.7 nA for the same device to vss at fast and 85 C.
XMzp outp enb en vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ pulls x1 low in power-down, logic size
XMzn outn enb en vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches XMzp

* BIAS
* Every mirror is built from fingers of its diode: narrow-width effects make a
* wide single finger carry a third more current than its width ratio.
XMb0 ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA reference diode, one 2 um by 4 um finger
XMbp pb ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA into the load diode
XMpb pb pb sdb vdd sg13_lv_pmos w=12u l=8u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ load diode, one 12 um by 8 um finger

* INPUT STAGE
* Flicker noise sets the areas here: the pair is large, and the loads are long,
* large and degenerated so that their gm stays low. The CMFB steers only a fifth
* of the load current, which keeps its gate capacitance and pole small.
XMt tail ib vss vss sg13_lv_nmos w=16u l=4u ng=8 ad=5.44p as=5.44p pd=37.44u ps=37.44u  $ 16 uA tail, 8 fingers, drawn as single-finger cells of the bias row
XM1p s1p inp tail vss sg13_lv_nmos w=96u l=4u ng=12 ad=18.24p as=32.64p pd=100.56u ps=200.16u  $ 384 um2 for flicker noise, long for a low threshold at -40 C, six two-finger cells in ABBA order
XM1n s1n inn tail vss sg13_lv_nmos w=96u l=4u ng=12 ad=18.24p as=32.64p pd=100.56u ps=200.16u  $ matches XM1p
XMlp s1p pb slp vdd sg13_lv_pmos w=36u l=8u ng=3 ad=12.24p as=12.24p pd=74.04u ps=74.04u  $ 6 uA fixed load, three diode fingers, drawn as single-finger cells about XMpb
XMln s1n pb sln vdd sg13_lv_pmos w=36u l=8u ng=3 ad=12.24p as=12.24p pd=74.04u ps=74.04u  $ matches XMlp
XMfp s1p cmx sfp vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u  $ 1.7 uA CMFB share of the load, two 10 um fingers drawn as single-finger cells, wide and short so cmx sits high above the sense-pair floor
XMfn s1n cmx sfn vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u  $ matches XMfp

* OUTPUT STAGE
XM2p outp s1p vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u  $ 18 uA, wide for gm against the feedback load, 1 um for gain
XM2n outn s1n vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u  $ matches XM2p
XMsp outp ib vss vss sg13_lv_nmos w=18u l=4u ng=9 ad=6.12p as=6.12p pd=42.12u ps=42.12u  $ 18 uA sink, 9 single-finger cells of the bias row
XMsn outn ib vss vss sg13_lv_nmos w=18u l=4u ng=9 ad=6.12p as=6.12p pd=42.12u ps=42.12u  $ matches XMsp

* COMPENSATION
XRzp s1p zp vss rppd w=1u l=24u b=0  $ 6 kOhm puts the zero in the left half-plane near the output pole
XRzn s1n zn vss rppd w=1u l=24u b=0  $ matches XRzp
* The kit's generator stops at 30 um a side, so each Miller cap is two parallel units
* of 880 fF; the pair is within 0.02 % of one 34 um square.
XCcp1 zp outp cap_cmim w=23.97u l=23.97u  $ 1.76 pF Miller cap sets the loop bandwidth, first unit
XCcp2 zp outp cap_cmim w=23.97u l=23.97u  $ second unit of XCcp
XCcn1 zn outn cap_cmim w=23.97u l=23.97u  $ matches XCcp1
XCcn2 zn outn cap_cmim w=23.97u l=23.97u  $ matches XCcp2

* COMMON-MODE FEEDBACK
* x1 is averaged onto cma and sensed by one pair, so the sense stays linear over
* the whole swing. The bypass caps hold the averaging pole off the CM crossing.
* The snake generator draws at most four bends, so each 1.05 MOhm arm is two straight
* units of the T-network's size.
XRap1 cmsp rap vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit, two make 1.05 MOhm, costs the OTA about 1 dB of DC gain
XRap2 rap cma vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit
XRan1 cmsn ran vss rppd w=0.5u l=1033.6u b=0  $ matches XRap1
XRan2 ran cma vss rppd w=0.5u l=1033.6u b=0  $ matches XRap2
XCap cma cmsp cap_cmim w=14u l=14u  $ 0.3 pF, 8 to 9 deg more CM phase margin than 0.15 pF
XCan cma cmsn cap_cmim w=14u l=14u  $ matches XCap
XMct ct ib vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ 4 uA tail, two single-finger cells of the bias row
XMc1 cmx cma ct vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ sense device, 4 um fingers at 1 uA each, short for gm, CM loop near 1 MHz
XMc2 cmy vcm1 ct vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ reference device, matches XMc1
XMcx cmx cmx scx vdd sg13_lv_pmos w=30u l=1u ng=3 ad=10.2p as=10.2p pd=62.04u ps=62.04u  $ 2 uA diode, three single-finger cells of XMfp's size, so the loads take 1.7 uA and the pair balances with the fixed loads
XMcy cmy cmy vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ narrow, so the reference drain sits near cmx without degeneration

* LOAD DEGENERATION
* Source resistors lower the loads' effective gm and with it their flicker noise
* at the pair's input. Every resistor here is a whole number of one 20 kOhm unit,
* so that the ratios hold in a common-centroid layout.
XRdb1 vdd db1 vss rppd w=1u l=77u b=0  $ 20 kOhm unit, three for the 2 uA diode
XRdb2 db1 db2 vss rppd w=1u l=77u b=0  $ 20 kOhm unit
XRdb3 db2 sdb vss rppd w=1u l=77u b=0  $ 20 kOhm unit
XRlp vdd slp vss rppd w=1u l=77u b=0  $ 20 kOhm unit, 0.12 V at 6 uA
XRln vdd sln vss rppd w=1u l=77u b=0  $ matches XRlp
XRfp1 vdd fp1 vss rppd w=1u l=77u b=0  $ 20 kOhm unit, two make 70 mV at 1.7 uA
XRfp2 fp1 sfp vss rppd w=1u l=77u b=0  $ 20 kOhm unit
XRfn1 vdd fn1 vss rppd w=1u l=77u b=0  $ matches XRfp1
XRfn2 fn1 sfn vss rppd w=1u l=77u b=0  $ matches XRfp2
XRcx1 vdd cx1 vss rppd w=1u l=77u b=0  $ 20 kOhm unit, two as for the CMFB loads
XRcx2 cx1 scx vss rppd w=1u l=77u b=0  $ 20 kOhm unit

* LOAD GATE BOOST
* pb is left free in power-down and pulled down hard at enable until a small
* replica on pb sees it near its operating point.
XMq q pb vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ pb replica, turns the boost off before pb reaches its final value
XMqs q ib vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1 uA threshold for the replica
XMqd q en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the boost off in power-down, logic size
XMw pb q w vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ boost switch, short for a clean turn-off
XMws w ib vss vss sg13_lv_nmos w=16u l=4u ng=8 ad=5.44p as=5.44p pd=37.44u ps=37.44u  $ 16 uA boost sink, 8 single-finger cells of the bias row

.ends ota
