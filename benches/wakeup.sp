Tekra wake-up: enable to ready, with bias, common modes and states checked

* OPTIONS
* Both full-scale polarities are run, each 10 mV beyond 0.9 full scale to stand for an OTA offset.
.param udc=0.9333 fin=0
.include fixture.spi
.include ../build/sequencer/sequencer.spice

* MEASURE
.control
save vdd en clk ready xdut.comp_en xdut.rst xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.vcm xdut.vcm1 xdut.ib_ota xdut.ib_gm xdut.ib_sf xdut.ib_dac
foreach level 0.9333 -0.9333
  alterparam udc = $level
  reset
  tran 5n 6u 0 20n
  let reached = time[length(time)-1]
  echo "reached = $&reached"
  meas tran vsupply avg v(vdd) from=0 to=100n
  let half = vsupply / 2
  meas tran ten when v(en)=$&half rise=1
  meas tran tready when v(ready)=$&half rise=1
  let ready_us = (tready - ten) * 1e6
  if reached < 6u*0.999999
    echo "ready_us = failed"
  else
    echo "ready_us = $&ready_us"
  end

  * comparator enable and reset release, with the clock level at each
  meas tran clk_at_comp_en find v(clk) when v(xdut.comp_en)=$&half rise=1
  meas tran clk_at_release find v(clk) when v(xdut.rst)=$&half fall=1

  * bias settled: last time any bias line is off its final value
  let n = length(time) - 1
  let late_bias = 0
  foreach node xdut.ib_ota xdut.ib_gm xdut.ib_sf xdut.ib_dac
    let wrong = abs(v($node) - v($node)[n]) gt 0.02 * v($node)[n]
    let last = vecmax(wrong * time)
    let late_bias = late_bias + (last gt late_bias) * (last - late_bias)
  end
  let late_vcm = 0
  foreach node vcm xdut.vcm1
    let wrong = abs(v($node) - v($node)[n]) gt 0.01
    let last = vecmax(wrong * time)
    let late_vcm = late_vcm + (last gt late_vcm) * (last - late_vcm)
  end

  * common modes and states: last time any is out of its band
  * A CMFB that has not started leaves its outputs near a rail, 0.3 V or more from vcm1. The
  * 0.1 V band tells that apart from the drift of the x1 common mode at full-scale swing.
  let cm1 = abs((v(xdut.x1p) + v(xdut.x1n)) / 2 - v(xdut.vcm1)) / 0.1
  let cm2 = abs((v(xdut.x2p) + v(xdut.x2n)) / 2 - v(xdut.vcm1)) / 0.1
  let x1 = abs(v(xdut.x1p) - v(xdut.x1n)) / 0.4
  let x2 = abs(v(xdut.x2p) - v(xdut.x2n)) / 0.4
  let late_cm1 = vecmax((cm1 ge 1) * time)
  let late_cm2 = vecmax((cm2 ge 1) * time)
  let late_x1 = vecmax((x1 ge 1) * time)
  let late_x2 = vecmax((x2 ge 1) * time)

  * settling of each check after en
  foreach check bias vcm cm1 cm2 x1 x2
    let settle = late_$check - ten
    let settle_us = (settle gt 0) * settle * 1e6 + 0
    echo "settle_{$check}_us = $&settle_us"
  end

  let late = late_bias
  foreach check vcm cm1 cm2 x1 x2
    let late = late + (late_$check gt late) * (late_$check - late)
  end
  let early = late - tready
  let early_ready_ns = (early gt 0) * early * 1e9 + 0
  if reached < 6u*0.999999
    echo "early_ready_ns = failed"
  else
    echo "early_ready_ns = $&early_ready_ns"
  end
end
.endc
.end
