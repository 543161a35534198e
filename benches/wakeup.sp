Tekra wake-up: enable to ready, with bias, common modes and states checked

* OPTIONS
* Both full-scale polarities are run, each 10 mV beyond 0.9 full scale to stand for an OTA offset.
.param udc=0.9333 fin=0
.include fixture.spi
.include ../build/sequencer/sequencer.spice

* MEASURE
* Three wake-ups, each judged over its own window from en to the end of that burst:
*   1  +0.9333 FS, en 1 ns after a rising clock edge
*   2  the same run after 1.9 us of sleep, en 100 ns before a rising edge with clk low
*   3  -0.9333 FS, en rising 15 ns before clk falls
* With clk high, en passes a pulse through the clock gate and the synchronizer counts it, so
* case 3 has the shortest time from en to ready.
.control
save vdd i(viref) en clk ready xdut.comp_en xdut.rst xdut.x1p xdut.x1n xdut.x2p xdut.x2n vcm xdut.vcm1 xdut.ib_ota xdut.ib_gm xdut.ib_sf xdut.ib_dac

* BIAS BANDS
* Each bias line is judged in current, within 2 %, from its voltage alone. A two-point DC sweep
* with en high, at iref and at iref plus 2 %, gives the voltage step of each line for 2 % of its
* current. The second point starts from the first, which a second operating point would not,
* and that one failed to converge at slow. A failed sweep leaves no new plot, and every case
* then prints failed.
let vsupply = @vsup[dc]
let iref_low = @iref0[dc]
let iref_step = iref_low * 0.02
let iref_high = iref_low + iref_step
set bands_ok = 0
foreach line ib_ota ib_gm ib_sf ib_dac
  let band_$line = 0
end
alter ven dc = $&vsupply
dc iref0 $&iref_low $&iref_high $&iref_step
strcmp swept $curplot const
if $swept ne 0
  if length(i(viref)) ge 2
    set bands_ok = 1
    set band_plot = $curplot
    let scale = 0.02 * i(viref)[0] / (i(viref)[1] - i(viref)[0])
    foreach line ib_ota ib_gm ib_sf ib_dac
      let band_$line = abs(v(xdut.$line)[1] - v(xdut.$line)[0]) * scale
      let band_mv = band_$line * 1e3
      echo "band_{$line}_mv = $&band_mv"
    end
    setplot const
    foreach line ib_ota ib_gm ib_sf ib_dac
      let band_$line = {$band_plot}.band_$line
    end
  end
end

foreach case 1 2 3
  * RUN
  if $case = 1
    alterparam udc = 0.9333
    alterparam t_en = 0.601u
    alterparam t_sleep = 5.1u
    alterparam t_wake = 7u
    reset
    set stop = 11.5u
    tran 5n $stop 0 20n
    set from = 0
    set until = 5.1u
  end
  if $case = 2
    set from = 6.9u
    set until = 11.5u
  end
  if $case = 3
    alterparam udc = -0.9333
    alterparam t_en = 0.71u
    alterparam t_sleep = 10
    alterparam t_wake = 20
    reset
    set stop = 5.8u
    tran 5n $stop 0 20n
    set from = 0
    set until = 5.8u
  end
  let reached = time[length(time)-1]
  echo "reached = $&reached"
  let ran = (reached ge $stop * 0.999999) and ($bands_ok = 1)

  * ENABLE TO READY
  let half = vsupply / 2
  let ten = 0
  let tready = 0
  meas tran ten when v(en)=$&half rise=1 td=$from
  meas tran tready when v(ready)=$&half rise=1 td=$from
  let ran = ran and (ten gt $from) and (tready gt ten) and (tready lt $until)
  let ready_us = (tready - ten) * 1e6
  if ran
    echo "ready_us = $&ready_us"
  else
    echo "ready_us = failed"
  end

  * states of the first wake-up for the datasheet plot
  if $case = 1
    if ran
      let state1 = v(xdut.x1p) - v(xdut.x1n)
      let state2 = v(xdut.x2p) - v(xdut.x2n)
      set wr_singlescale
      wrdata wakeup_states.txt v(en) v(ready) state1 state2
    end
  end

  * comparator enable and reset release, with the clock level at each
  meas tran clk_at_comp_en find v(clk) when v(xdut.comp_en)=$&half rise=1 td=$from
  meas tran clk_at_release find v(clk) when v(xdut.rst)=$&half fall=1 td=$from

  * settled levels, averaged over the last clock period of the burst
  let window = (time ge ten) and (time le $until)
  let settled = $until - 250n
  let late_bias = ten
  foreach line ib_ota ib_gm ib_sf ib_dac
    meas tran final avg v(xdut.$line) from=$&settled to=$until
    let wrong = window and (abs(v(xdut.$line) - final) gt band_$line)
    let last = vecmax(wrong * time)
    let late_bias = late_bias + (last gt late_bias) * (last - late_bias)
  end
  let late_vcm = ten
  foreach node vcm xdut.vcm1
    meas tran final avg v($node) from=$&settled to=$until
    let wrong = window and (abs(v($node) - final) gt 0.01)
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
  let late_cm1 = vecmax(window * (cm1 ge 1) * time)
  let late_cm2 = vecmax(window * (cm2 ge 1) * time)
  let late_x1 = vecmax(window * (x1 ge 1) * time)
  let late_x2 = vecmax(window * (x2 ge 1) * time)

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
  if ran
    echo "early_ready_ns = $&early_ready_ns"
  else
    echo "early_ready_ns = failed"
  end
end
.endc
.end
