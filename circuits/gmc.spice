.subckt gmc vdd vss inp inn outp outn cmsp cmsn vcm1 ib rst en

* ENABLE AND RESET LOGIC
XMei enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter, no static load
XMeip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter, no static load
XMri rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter, no static load
XMrip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter, no static load

* POWER-DOWN CLAMPS
XMpdb ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the NMOS mirror gates in power-down
XMpdy cmy en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the load gates in power-down
XMpdc pcb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the cascode bias in power-down

* BIAS
XMb0 ib ib vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ 2 uA reference diode, two 4 um fingers, the unit of every sink below
XMbc pcb ib vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 0.6 uA for the cascode bias, long against its leakage in power-down
XMpd pcb pcb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ strong inversion, its overdrive less the cascode gate-source voltage is left across the loads

* INPUT STAGE
* Folded cascode. The input drains join the load nodes, so nothing stacks above the inputs,
* and the tails keep what is left below x1 less the input gate-source voltage.
XMt1 s1 ib vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  $ 6 uA tail, six unit fingers
XMt2 s2 ib vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  $ matches XMt1
XM1 e1 inp s1 vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u  $ near weak inversion for a low gate-source voltage
XM2 e2 inn s2 vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u  $ matches XM1
XRdeg s1 s2 vss rppd w=0.5u l=341u b=0  $ about 177 kOhm, sets Gm2

* LOADS
* Each load carries its tail plus half of the daci current, and the cascode only the daci
* half less the signal current. Gm2 therefore clips where the signal current reaches 2.4 uA,
* near 0.36 V of x1.
XMp1 e1 cmy vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u  $ 8.5 uA in weak inversion for a low saturation voltage
XMp2 e2 cmy vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u  $ matches XMp1
XMpc1 outn pcb e1 vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u  $ cascode, weak inversion at 2.4 uA
XMpc2 outp pcb e2 vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u  $ matches XMpc1

* COMMON-MODE FEEDBACK
XMct1 ca1 ib vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 uA tail per sense device
XMct2 ca2 ib vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches XMct1
XMct3 cb1 ib vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches XMct1
XMct4 cb2 ib vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches XMct1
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
XC2a outp outn cap_cmim w=35.4u l=35.4u  $ half of C2
XC2b outn outp cap_cmim w=35.4u l=35.4u  $ half of C2
XCcmp outp vss cap_cmim w=24u l=24u  $ common-mode compensation, 0.86 pF
XCcmn outn vss cap_cmim w=24u l=24u  $ matches XCcmp

* OUTPUT FLOOR
* Off within the control range. Without it an output driven past the control range falls to
* vss, where only the daci sink holds it. The follower and T-network then drag the int1
* virtual grounds, and the fit's DC sweeps at slow needed repeated gmin and source stepping.
XMkp vdd vcm1 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ short for a high threshold, under 1 nA at fast with x2 at its control peak
XMkn vdd vcm1 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches XMkp

* RESET SWITCH
XMrn outp rst outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ long for low leakage across C2
XMrp outp rstb outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long for low leakage across C2

.ends gmc
