Tekra power-down: supply current with en low and the clock running, cold and after a burst

* OPTIONS
.include fixture.spi
* The cold run never raises en. The line stands after the fixture, whose default it replaces.
.param t_en=1 udc=0 fin=0
.include ../build/sequencer/sequencer.spice

* MEASURE
* The burst converts 0.9 full scale from en at 0.5 us until en falls at 5 us, about half a
* microsecond after ready, and the current is averaged from 1 to 3 us after en falls.
.control
save vdd en ready i(vsup) i(viref)
foreach burst 0 1
  if $burst = 0
    set stop = 5u
    set from = 2u
  else
    alterparam t_en = 0.5u
    alterparam t_sleep = 5u
    alterparam udc = 0.9
    reset
    set stop = 8u
    set from = 6u
  end
  tran 5n $stop 0 20n
  let idd_total = -i(vsup) + i(viref)
  meas tran idd avg idd_total from=$from to=$stop
  let idd_ua = idd * 1e6

  * A run stopped early still measures over the data it has, so its figure is failed instead.
  let reached = time[length(time)-1]
  echo "reached = $&reached"
  let valid = reached ge $stop * 0.999999

  * the burst counts only if ready rose before en fell
  if $burst = 1
    let half = v(vdd)[0] / 2
    let tready = 0
    meas tran tready when v(ready)=$&half rise=1
    let valid = valid and (tready gt 0.5u) and (tready lt 5u)
    let ready_us = tready * 1e6
    echo "burst_ready_us = $&ready_us"
  end

  if valid
    echo "idd_ua = $&idd_ua"
  else
    echo "idd_ua = failed"
  end
end
.endc
.end
