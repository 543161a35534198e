Tekra converting: supply current at 0.5 full scale DC

* OPTIONS
.param udc=0.5 fin=0
.include fixture.spi
.include ../build/sequencer/sequencer.spice

* MEASURE
.control
save vdd ready i(vsup) i(viref)
tran 5n 19u 0 20n
meas tran vsupply avg v(vdd) from=0 to=100n
let half = vsupply / 2
meas tran tready when v(ready)=$&half rise=1
let from = tready + 250n
let to = tready + 12.75u
let idd_total = -i(vsup) + i(viref)
meas tran idd avg idd_total from=$&from to=$&to
let idd_ua = idd * 1e6
* A run stopped early still measures over the data it has, so its figure is failed instead.
let reached = time[length(time)-1]
echo "reached = $&reached"
if reached < 19u*0.999999
  echo "idd_ua = failed"
else
  echo "idd_ua = $&idd_ua"
end
.endc
.end
