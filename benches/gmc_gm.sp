Tekra gmc transconductance over x1 as driven by int1

.include monitor.spi

* FORCE
* x2 is held at zero by a short across it and its common mode is left to the gmc CMFB.
* The short reads the differential output current.
Vsup vdd 0 {vdd}
Vrefsup vdd_ref 0 {vdd}
Vlow low 0 0
Xref vdd_ref iref monitor_reference
Vtrim utrim 0 0
Eup up_src vcm utrim 0 0.5
Eun un_src vcm utrim 0 -0.5
Rsp up_src up {rs_mon}
Rsn un_src un {rs_mon}
Vdp dp vcm 0          $ parked dacr ends
Vdn dn vcm 0
Vx2 x2p x2n 0

* DUT
Xbias vdd 0 iref vdd vcm vcm1 ib_ota ib_gm ib_sf ib_dac bias
Xota vdd 0 vgp vgn x1p x1n x1p x1n vcm1 ib_ota vdd ota
Xrc vdd 0 up un vgp vgn x1p x1n dp dn tp tn low int1_rc
Xgm vdd 0 x1p x1n x2p x2n x2p x2n vcm1 ib_gm low vdd gmc
Xdi vdd 0 low vdd vdd x2p x2n ib_dac daci
Xsf vdd 0 x2p x2n tp tn ib_sf vdd sfbuf

* LOADS
Cwgp vgp 0 1f
Cwgn vgn 0 1f
Ccmp1p x1p 0 50f      $ comparator 1 input
Ccmp1n x1n 0 50f
Cwx1p x1p 0 40f
Cwx1n x1n 0 40f
Ccmp2p x2p 0 50f      $ comparator 2 input
Ccmp2n x2n 0 50f
Cwx2p x2p 0 30f
Cwx2n x2n 0 30f
Cwtp tp 0 20f
Cwtn tn 0 20f

* MEASURE
* int1 integrates its input, so a sweep of a few hundred microvolts takes x1 over its
* whole range. The slope at x1 = 0 and the extremes of the slope between -0.3 V and
* +0.3 V are read on the sweep's own points.
.control
save x1p x1n vcm1 vx2#branch
dc vtrim -1.2m 1.2m 2u
let x1 = v(x1p) - v(x1n)
let x1_cm = (v(x1p) + v(x1n))/2 - v(vcm1)
let current = i(vx2)
let gm2 = deriv(current)/deriv(x1)
let found = 0
let u_zero = 1
let u_low = 1
let u_high = 1
meas dc u_zero when x1=0
meas dc u_low when x1=-0.3
meas dc u_high when x1=0.3
if abs(u_zero) < 1
  if abs(u_low) < 1
    if abs(u_high) < 1
      let found = 1
    end
  end
end
if found > 0
  meas dc gm2_zero find gm2 at=u_zero
  meas dc gm2_low find gm2 at=u_low
  meas dc gm2_high find gm2 at=u_high
  meas dc gm2_max max gm2 from=u_low to=u_high
  meas dc gm2_min min gm2 from=u_low to=u_high
  meas dc cm_low find x1_cm at=u_low
  meas dc cm_high find x1_cm at=u_high
  let rise = gm2_max/gm2_zero - 1
  let fall = 1 - gm2_min/gm2_zero
  let spread = 100*rise
  if fall > rise
    let spread = 100*fall
  end
  let gm2_zero_us = 1e6*gm2_zero
  let ratio_low = gm2_low/gm2_zero
  let ratio_high = gm2_high/gm2_zero
  let ratio_min = gm2_min/gm2_zero
  let ratio_max = gm2_max/gm2_zero
  let x1_cm_low_mv = 1000*cm_low
  let x1_cm_high_mv = 1000*cm_high
  echo "gm2_zero_us = $&gm2_zero_us"
  echo "gm2_ratio_at_minus_0p3 = $&ratio_low"
  echo "gm2_ratio_at_plus_0p3 = $&ratio_high"
  echo "gm2_ratio_min = $&ratio_min"
  echo "gm2_ratio_max = $&ratio_max"
  echo "x1_cm_at_minus_0p3_mv = $&x1_cm_low_mv"
  echo "x1_cm_at_plus_0p3_mv = $&x1_cm_high_mv"
  echo "gm2_spread_pct = $&spread"
else
  echo "gm2_spread_pct = failed"
end
.endc
.end
