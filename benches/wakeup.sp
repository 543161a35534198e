Tekra wake-up: enable to ready, with bias, common modes and states checked

* OPTIONS
* Both full-scale polarities are run, each 10 mV beyond 0.9 full scale to stand for an OTA offset.
.param udc=0.9333 fin=0
.include fixture.spi
.include ../build/sequencer/sequencer.spice

* MEASURE
.control
save vdd en ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.vcm xdut.vcm1 xdut.ib_ota xdut.ib_gm xdut.ib_sf xdut.ib_dac
foreach level 0.9333 -0.9333
  alterparam udc = $level
  reset
  tran 5n 6u 0 20n
  meas tran vsupply avg v(vdd) from=0 to=100n
  let half = vsupply / 2
  meas tran ten when v(en)=$&half rise=1
  meas tran tready when v(ready)=$&half rise=1
  let ready_us = (tready - ten) * 1e6
  echo "ready_us = $&ready_us"

  * bias settled: last time any bias line is off its final value
  let n = length(time) - 1
  let late = 0
  foreach node xdut.ib_ota xdut.ib_gm xdut.ib_sf xdut.ib_dac
    let wrong = abs(v($node) - v($node)[n]) gt 0.02 * v($node)[n]
    let last = vecmax(wrong * time)
    let late = late + (last gt late) * (last - late)
  end
  foreach node vcm xdut.vcm1
    let wrong = abs(v($node) - v($node)[n]) gt 0.01
    let last = vecmax(wrong * time)
    let late = late + (last gt late) * (last - late)
  end

  * common modes and states: last time any is out of its band
  * A CMFB that has not started leaves its outputs near a rail, 0.3 V or more from vcm1. The
  * 0.1 V band tells that apart from the drift of the x1 common mode at full-scale swing.
  let cm1 = abs((v(xdut.x1p) + v(xdut.x1n)) / 2 - v(xdut.vcm1)) / 0.1
  let cm2 = abs((v(xdut.x2p) + v(xdut.x2n)) / 2 - v(xdut.vcm1)) / 0.1
  let x1 = abs(v(xdut.x1p) - v(xdut.x1n)) / 0.4
  let x2 = abs(v(xdut.x2p) - v(xdut.x2n)) / 0.4
  foreach share cm1 cm2 x1 x2
    let wrong = $share ge 1
    let last = vecmax(wrong * time)
    let late = late + (last gt late) * (last - late)
  end

  let early = late - tready
  let early_ready_ns = (early gt 0) * early * 1e9 + 0
  echo "early_ready_ns = $&early_ready_ns"
end
.endc
.end
