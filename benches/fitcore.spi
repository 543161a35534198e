* FIT FIXTURE
* The analog blocks of the converter with the DACs parked, the comparators idle and the
* reset released, as they sit during conversion apart from the control. Series sources at
* the Rdac ends and a current source across x2 insert the two control excitations, and the
* input reaches the IP through the monitor amplifier's source impedance.
.param u_trim=0 ac_in=0 ac_dac=0 ac_x2=0

* SUPPLIES
vsup vdd 0 {vdd}
vrefsup vdd_ref 0 {vdd}
vlow low 0 0

* REFERENCE
xref vdd_ref iref monitor_reference

* MONITOR AMPLIFIER
vtrim utrim 0 dc {u_trim} ac {ac_in}
eup up_src 0 vol='v(vcm) + 0.5 * v(utrim)'
eun un_src 0 vol='v(vcm) - 0.5 * v(utrim)'
rsp up_src inp {rs_mon}
rsn un_src inn {rs_mon}

* BLOCKS
xbias vdd 0 iref vdd vcm vcm1 ib_ota ib_gm ib_sf ib_dac bias
xint1 vdd 0 inp inn x1p x1n dp_rc dn_rc tp tn low vcm1 ib_ota vdd int1
xcmp1 vdd 0 low low x1p x1n s1 s1b comparator
xdacr vdd 0 vcm s1 s1b vdd vdd dp dn dacr
xgm vdd 0 x1p x1n x2p x2n x2p x2n vcm1 ib_gm low vdd gmc
xdi vdd 0 s2 s2b vdd x2p x2n ib_dac daci
xcmp2 vdd 0 low low x2p x2n s2 s2b comparator
xsf vdd 0 x2p x2n tp tn ib_sf vdd sfbuf

* EXCITATIONS
vdacp dp_rc dp dc 0 ac {ac_dac}
vdacn dn_rc dn dc 0 ac {ac_dac} 180
ix2 x2n x2p dc 0 ac {ac_x2}

* WIRE LOADS
* The same estimates as the top level.
cwx1p x1p 0 40f
cwx1n x1n 0 40f
cwx2p x2p 0 30f
cwx2n x2n 0 30f
cwdp dp 0 20f
cwdn dn 0 20f
cwtp tp 0 20f
cwtn tn 0 20f
cws1 s1 0 15f
cws1b s1b 0 15f
cws2 s2 0 15f
cws2b s2b 0 15f
cwvcm vcm 0 30f
cwvcm1 vcm1 0 30f
