Tekra power-down: supply current with en low and the clock running

* OPTIONS
* en never rises in this run.
.param t_en=1
.include fixture.spi
.include ../build/sequencer/sequencer.spice

* MEASURE
.control
save vdd i(vsup) i(viref)
tran 1n 12u
let idd_total = -i(vsup) + i(viref)
meas tran idd avg idd_total from=4u to=12u
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
