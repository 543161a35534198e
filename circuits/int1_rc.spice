.subckt int1_rc vdd vss up un vgp vgn x1p x1n dp dn tp tn rst

* INPUT RESISTORS
XRinp1 up inp1 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rin = 210 kOhm sets beta1 with C1
XRinp2 inp1 vgp vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rin = 210 kOhm sets beta1 with C1
XRinn1 un inn1 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, matches the up side
XRinn2 inn1 vgn vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, matches the up side

* INTEGRATING CAPACITORS
XC1p1 vgp x1n cap_cmim w=23.75u l=23.75u  $ 0.85 pF unit, four make C1 = 3.4 pF
XC1p2 vgp x1n cap_cmim w=23.75u l=23.75u  $ 0.85 pF unit, four make C1 = 3.4 pF
XC1p3 vgp x1n cap_cmim w=23.75u l=23.75u  $ 0.85 pF unit, four make C1 = 3.4 pF
XC1p4 vgp x1n cap_cmim w=23.75u l=23.75u  $ 0.85 pF unit, four make C1 = 3.4 pF
XC1n1 vgn x1p cap_cmim w=23.75u l=23.75u  $ 0.85 pF unit, matches the vgp side
XC1n2 vgn x1p cap_cmim w=23.75u l=23.75u  $ 0.85 pF unit, matches the vgp side
XC1n3 vgn x1p cap_cmim w=23.75u l=23.75u  $ 0.85 pF unit, matches the vgp side
XC1n4 vgn x1p cap_cmim w=23.75u l=23.75u  $ 0.85 pF unit, matches the vgp side

* DAC RESISTORS
XRdacp1 dp dacp1 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacp2 dacp1 dacp2 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacp3 dacp2 dacp3 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacp4 dacp3 dacp4 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacp5 dacp4 dacp5 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacp6 dacp5 vgn vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacn1 dn dacn1 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacn2 dacn1 dacn2 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacn3 dacn2 dacn3 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacn4 dacn3 dacn4 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacn5 dacn4 dacn5 vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin
XRdacn6 dacn5 vgp vss rppd w=0.5u l=206.5u b=0  $ 105 kOhm unit, Rdac = 3 Rin

* T-NETWORK
* Each arm is two straight 525 kOhm units, so that the four arms can be interleaved.
XRtap1 tp tpa vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit, two make the 1.05 MOhm series arm
XRtap2 tpa tnp vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit, two make the 1.05 MOhm series arm
XRtbp1 tnp tpb vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit, arm into the virtual ground
XRtbp2 tpb vgn vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit, arm into the virtual ground
XRtan1 tn tna vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit, matches the tp side
XRtan2 tna tnn vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit, matches the tp side
XRtbn1 tnn tnb vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit, matches the tp side
XRtbn2 tnb vgp vss rppd w=0.5u l=1033.6u b=0  $ 525 kOhm unit, matches the tp side
XRshunt tnp tnn vss rppd w=0.5u l=49.5u b=0  $ 25 kOhm shunt sets alpha = -2e-3 at a follower gain of 0.85, same width as the arms

* RESET
XMri rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter, no static load
XMrip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter, no static load
XMxn x1p rst x1n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ NMOS half of the x1 gate, minimum length for low on-resistance
XMxp x1p rstb x1n vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ PMOS half, carries the reset at vcm1 where the NMOS is weak at 1.08 V
XMvn vgp rst vgn vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ NMOS half of the virtual-ground gate, wide so the 0.64 uA input current leaves about 2 mV at slow
XMvp vgp rstb vgn vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ PMOS half, matches XMvn, both halves are weak at mid-rail at 1.08 V and -40 C

.ends int1_rc
