.subckt gmc vdd vss inp inn outp outn cmsp cmsn vcm1 ib rst en

* ENABLE AND RESET LOGIC
XMei enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter, no static load
XMeip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter, no static load
XMri rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter, no static load
XMrip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter, no static load

* POWER-DOWN CLAMPS
XMpdb ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the NMOS mirror gates in power-down
XMpdy cmy en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the load gates in power-down
XMpdc pcd en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the cascode bias in power-down

* BIAS
XMb0 ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA reference diode, unit of every sink below
XMbc pcb ib vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1 uA for the cascode bias
XMpd pcd pcd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ replica of the load at the same current density
XRsh pcd pcb vss rppd w=0.5u l=330u b=0  $ about 170 mV shift, leaves that much across the load devices

* INPUT STAGE
XMt1 s1 ib vss vss sg13_lv_nmos w=6u l=4u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 6 uA tail, 3x the diode
XMt2 s2 ib vss vss sg13_lv_nmos w=6u l=4u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ matches XMt1
XM1 d1 inp s1 vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ narrow for a gate-source voltage above the cascode's
XM2 d2 inn s2 vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches XM1
XRdeg s1 s2 vss rppd w=0.5u l=250u b=0  $ about 130 kOhm, sets Gm2
XMc1 outn vcm1 d1 vss sg13_lv_nmos w=48u l=4u ng=4 ad=16.3p as=16.3p pd=96.68u ps=96.68u  $ cascode at vcm1, long and wide for a low gate-source voltage
XMc2 outp vcm1 d2 vss sg13_lv_nmos w=48u l=4u ng=4 ad=16.3p as=16.3p pd=96.68u ps=96.68u  $ matches XMc1

* LOADS
* Each side carries its tail plus half of the daci current.
XMp1 e1 cmy vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=10.9p as=10.9p pd=64.68u ps=64.68u  $ 8.5 uA in weak inversion for a low saturation voltage
XMp2 e2 cmy vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=10.9p as=10.9p pd=64.68u ps=64.68u  $ matches XMp1
XMpc1 outn pcb e1 vdd sg13_lv_pmos w=32u l=1u ng=4 ad=10.9p as=10.9p pd=64.68u ps=64.68u  $ cascode, same density as XMpd
XMpc2 outp pcb e2 vdd sg13_lv_pmos w=32u l=1u ng=4 ad=10.9p as=10.9p pd=64.68u ps=64.68u  $ matches XMpc1

* COMMON-MODE FEEDBACK
XMct1 ca1 ib vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1 uA tail per sense device
XMct2 ca2 ib vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matches XMct1
XMct3 cb1 ib vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matches XMct1
XMct4 cb2 ib vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matches XMct1
XMa1 cmx cmsp ca1 vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ outp sense device
XMa2 cmy vcm1 ca2 vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ reference device, matches XMa1
XMa3 cmx cmsn cb1 vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ outn sense device, matches XMa1
XMa4 cmy vcm1 cb2 vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ reference device, matches XMa1
XRca ca1 ca2 vss rppd w=0.5u l=230u b=0  $ 120 kOhm keeps each pair linear over 0.15 V per side
XRcb cb1 cb2 vss rppd w=0.5u l=230u b=0  $ matches XRca
XMcx cmx cmx vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u  $ 2 uA diode, keeps the two sides symmetric
XMcy cmy cmy vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u  $ 2 uA diode, the loads mirror it 1:4.25

* INTEGRATING CAPACITOR
* C2 is split into two halves of opposite orientation so that the
* bottom-plate parasitic loads both outputs alike.
XC2a outp outn cap_cmim w=36u l=36u  $ half of C2
XC2b outn outp cap_cmim w=36u l=36u  $ half of C2
XCcmp outp vss cap_cmim w=20u l=20u  $ common-mode compensation, 0.6 pF
XCcmn outn vss cap_cmim w=20u l=20u  $ matches XCcmp

* RESET SWITCH
XMrn outp rst outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ long for low leakage across C2
XMrp outp rstb outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long for low leakage across C2

.ends gmc
