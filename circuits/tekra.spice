* Tekra top level
.subckt tekra vdd vss inp inn vcm iref clk en s1 s2 ready
xbias vdd vss iref en vcm vcm1 ib_ota ib_gm ib_sf ib_dac bias
xseq vdd vss clk en rst comp_en park ready sequencer

* FIRST INTEGRATOR
xint1 vdd vss inp inn x1p x1n dp dn tp tn rst vcm1 ib_ota en int1
xcmp1 vdd vss clk comp_en x1p x1n s1 s1b comparator
xdacr vdd vss vcm s1 s1b park en dp dn dacr

* SECOND INTEGRATOR
xgm vdd vss x1p x1n x2p x2n x2p x2n vcm1 ib_gm rst en gmc
xdi vdd vss s2 s2b park x2p x2n ib_dac daci
xcmp2 vdd vss clk comp_en x2p x2n s2 s2b comparator
xsf vdd vss x2p x2n tp tn ib_sf en sfbuf

* WIRE LOADS
cwx1p x1p vss 40f   $ x1 runs to gmc and comparator 1
cwx1n x1n vss 40f   $ matches cwx1p
cwx2p x2p vss 30f   $ x2 runs to sfbuf and comparator 2
cwx2n x2n vss 30f   $ matches cwx2p
cwdp dp vss 20f   $ Rdac end, dacr beside int1_rc
cwdn dn vss 20f   $ matches cwdp
cwtp tp vss 20f   $ T-network feed from sfbuf
cwtn tn vss 20f   $ matches cwtp
cws1 s1 vss 15f   $ comparator 1 to dacr
cws1b s1b vss 15f   $ matches cws1
cws2 s2 vss 15f   $ comparator 2 to daci
cws2b s2b vss 15f   $ matches cws2
cwrst rst vss 30f   $ control lines cross the core
cwpark park vss 30f   $ control line across the core
cwce comp_en vss 20f   $ to both comparators
cwvcm vcm vss 30f   $ divider tap to dacr and the pin
cwvcm1 vcm1 vss 30f   $ divider tap to ota and gmc
cwib1 ib_ota vss 15f   $ bias line to the ota
cwib2 ib_gm vss 15f   $ bias line to gmc
cwib3 ib_sf vss 15f   $ bias line to sfbuf
cwib4 ib_dac vss 15f   $ bias line to daci
.ends tekra
