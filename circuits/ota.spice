.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm1 ib en

* ENABLE
XMei enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter, no static load
XMeip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter, no static load
XMpdb ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the NMOS mirror gates in power-down
XMpdx cmx en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the CMFB gates in power-down
XMpdp s1p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the output stage off in power-down
XMpdn s1n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the output stage off in power-down
XMzp outp enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ pulls x1 low in power-down, long for low leakage while converting
XMzn outn enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches XMzp

* BIAS
* Every mirror is built from fingers of its diode: narrow-width effects make a
* wide single finger carry a third more current than its width ratio.
XMb0 ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA reference diode, one 2 um by 4 um finger
XMbp pb ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA into the load diode
XMpb pb pb sdb vdd sg13_lv_pmos w=12u l=8u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ load diode, one 12 um by 8 um finger

* INPUT STAGE
* Flicker noise sets the areas here: the pair is large, and the loads are long,
* large and degenerated so that their gm stays low. The CMFB steers only a quarter
* of the load current, which keeps its gate capacitance and pole small.
XMt tail ib vss vss sg13_lv_nmos w=16u l=4u ng=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u  $ 16 uA tail, 8 fingers
XM1p s1p inp tail vss sg13_lv_nmos w=96u l=4u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u  $ 384 um2 for flicker noise, long for a low threshold at -40 C
XM1n s1n inn tail vss sg13_lv_nmos w=96u l=4u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u  $ matches XM1p
XMlp s1p pb slp vdd sg13_lv_pmos w=36u l=8u ng=3 ad=12.24p as=12.24p pd=72.68u ps=72.68u  $ 6 uA fixed load, three diode fingers
XMln s1n pb sln vdd sg13_lv_pmos w=36u l=8u ng=3 ad=12.24p as=12.24p pd=72.68u ps=72.68u  $ matches XMlp
XMfp s1p cmx sfp vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.80p as=6.80p pd=40.68u ps=40.68u  $ 2 uA CMFB share of the load, wide and short so cmx sits high above the sense-pair floor
XMfn s1n cmx sfn vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.80p as=6.80p pd=40.68u ps=40.68u  $ matches XMfp

* OUTPUT STAGE
XM2p outp s1p vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u  $ 18 uA, wide for gm against the feedback load, 1 um for gain
XM2n outn s1n vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u  $ matches XM2p
XMsp outp ib vss vss sg13_lv_nmos w=18u l=4u ng=9 ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ 18 uA sink, 9 fingers
XMsn outn ib vss vss sg13_lv_nmos w=18u l=4u ng=9 ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ matches XMsp

* COMPENSATION
XRzp s1p zp vss rppd w=1u l=24u b=0  $ 6 kOhm puts the zero in the left half-plane near the output pole
XRzn s1n zn vss rppd w=1u l=24u b=0  $ matches XRzp
XCcp zp outp cap_cmim w=34u l=34u  $ 1.75 pF Miller cap sets the loop bandwidth
XCcn zn outn cap_cmim w=34u l=34u  $ matches XCcp

* COMMON-MODE FEEDBACK
XMct1 ct1 ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA tail of the outp sense pair
XMct2 ct2 ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA tail of the outn sense pair
XMc1 cmx cmsp ct1 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ sense device, short for gm, CM loop near 1 MHz
XMc2 cmy vcm1 ct1 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ reference device, matches XMc1
XMc3 cmx cmsn ct2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ sense device, matches XMc1
XMc4 cmy vcm1 ct2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ reference device, matches XMc1
XMcx cmx cmx scx vdd sg13_lv_pmos w=22u l=1u ng=1 ad=7.48p as=7.48p pd=44.68u ps=44.68u  $ 2.2 uA diode, 10 % wider than XMfp so the CMFB pair balances with the fixed loads
XMcy cmy cmy scy vdd sg13_lv_pmos w=22u l=1u ng=1 ad=7.48p as=7.48p pd=44.68u ps=44.68u  $ matches XMcx

* LOAD DEGENERATION
* Source resistors lower the loads' effective gm and with it their flicker noise
* at the pair's input. Each diode sees the resistance of the devices it feeds.
XRdb vdd sdb vss rppd w=1u l=76.34u b=2  $ 60 kOhm for the 2 uA diode, three load resistors in series
XRlp vdd slp vss rppd w=1u l=77u b=0  $ 20 kOhm, 0.12 V at 6 uA
XRln vdd sln vss rppd w=1u l=77u b=0  $ matches XRlp
XRfp vdd sfp vss rppd w=1u l=76.5u b=1  $ 40 kOhm, 80 mV at 2 uA
XRfn vdd sfn vss rppd w=1u l=76.5u b=1  $ matches XRfp
XRcx vdd scx vss rppd w=1u l=69.5u b=1  $ 36 kOhm, scaled with XMcx
XRcy vdd scy vss rppd w=1u l=69.5u b=1  $ matches XRcx

* LOAD GATE BOOST
* pb is left free in power-down and pulled down hard at enable until a small
* replica on pb sees it near its operating point.
XMq q pb vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ pb replica, turns the boost off before pb reaches its final value
XMqs q ib vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1 uA threshold for the replica
XMqd q en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the boost off in power-down, logic size
XMw pb q w vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ boost switch, short for a clean turn-off
XMws w ib vss vss sg13_lv_nmos w=16u l=4u ng=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u  $ 16 uA boost sink, 8 fingers

.ends ota
