Tekra OTA output common mode over the x1 swing, DC

* OPTIONS
.param vcm='vdd/2' vcm1='0.625*vdd' vtap=0.4
.param rfb=21meg       $ closes int1 at DC, gain 100 from the input

* FORCE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst 0 0
Vrs2 rst2 0 {vdd}      $ gmc held in reset keeps x2 defined at DC
Vclk clk 0 0
Vce comp_en 0 {vdd}
Iib vdd ib 2u
Igm vdd ibg 2u
Vcm vcm 0 {vcm}
Vcm1 vcm1 0 {vcm1}
Vtap tap 0 {vtap}
Vu ud 0 0
Eup ue vcm ud 0 0.5
Eun ve vcm ud 0 -0.5
Rsup ue up 100
Rsun ve un 100
Rdp vcm dp 100         $ parked dacr drivers
Rdn vcm dn 100
Rtp tap tp 20k         $ follower output resistance
Rtn tap tn 20k

* DUT
Xota vdd 0 vgp vgn x1p x1n x1p x1n vcm1 ib en ota
Xrc vdd 0 up un vgp vgn x1p x1n dp dn tp tn rst int1_rc
Cwgp vgp 0 1f
Cwgn vgn 0 1f
Rfbp x1n vgp {rfb}
Rfbn x1p vgn {rfb}

* NEXT STAGES
Xgm vdd 0 x1p x1n x2p x2n x2p x2n vcm1 ibg rst2 en gmc
Xcmp vdd 0 clk comp_en x1p x1n s1 s1b comparator

* MEASURE
* The sweep runs past 0.4 V of x1 on both sides. The row takes the largest error
* over the points within 0.3 V and at the two ends of that span, found by
* interpolation. The same over 0.4 V (0.2 V per side) is printed beside it.
.control
dc vu -5.5m 5.5m 0.1m
let x1d = v(x1p) - v(x1n)
let gd = v(vgp) - v(vgn)
let err = 1000*((v(x1p) + v(x1n))/2 - v(vcm1))
let npts = length(x1d)
let lo = x1d[0]
let hi = x1d[npts - 1]
if lo > hi
  let lo = x1d[npts - 1]
  let hi = x1d[0]
end
let worst = -1
let wide = -1
let offset = -1
let gain_db = -1
if lo < -0.4 & hi > 0.4
  let worst = 0
  let wide = 0
  let k = 0
  while k < npts
    if abs(x1d[k]) <= 0.3 & abs(err[k]) > worst
      let worst = abs(err[k])
    end
    if abs(x1d[k]) <= 0.4 & abs(err[k]) > wide
      let wide = abs(err[k])
    end
    let k = k + 1
  end
  meas dc err_lo find err when x1d=-0.3
  meas dc err_hi find err when x1d=0.3
  meas dc err_wide_lo find err when x1d=-0.4
  meas dc err_wide_hi find err when x1d=0.4
  meas dc err_mid find err when x1d=0
  meas dc gd_lo find gd when x1d=-0.05
  meas dc gd_hi find gd when x1d=0.05
  foreach end $&err_lo $&err_hi
    if abs($end) > worst
      let worst = abs($end)
    end
  end
  foreach end $&err_wide_lo $&err_wide_hi
    if abs($end) > wide
      let wide = abs($end)
    end
  end
  let offset = err_mid
  let gain_db = 20*log10(abs(0.1/(gd_hi - gd_lo)))
end
if worst < 0
  echo "cm_error_mv = failed"
  echo "cm_error_wide_mv = failed"
  echo "cm_offset_mv = failed"
  echo "ota_gain_db = failed"
else
  echo "cm_error_mv = $&worst"
  echo "cm_error_wide_mv = $&wide"
  echo "cm_offset_mv = $&offset"
  echo "ota_gain_db = $&gain_db"
end
.endc
.end
