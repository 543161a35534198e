Tekra power-down: supply current with en low and the clock running

* OPTIONS
.include fixture.spi
* en never rises in this run. The line stands after the fixture, whose default it replaces.
.param t_en=1 udc=0 fin=0
.include ../build/sequencer/sequencer.spice

* MEASURE
.control
save vdd i(vsup) i(viref)
tran 5n 5u 0 20n
let idd_total = -i(vsup) + i(viref)
meas tran idd avg idd_total from=2u to=5u
let idd_ua = idd * 1e6
* A run stopped early still measures over the data it has, so its figure is failed instead.
let reached = time[length(time)-1]
echo "reached = $&reached"
if reached < 5u*0.999999
  echo "idd_ua = failed"
else
  echo "idd_ua = $&idd_ua"
end
.endc
.end
