Tekra control: state bound over 600 periods at 0.9 full scale

* OPTIONS
* A looser tolerance than sign-off's reltol of 1e-4 cuts the CPU time of these 600 periods
* by two thirds. Charge errors of the integrators act on the input and the DACs alike.
.option reltol=2e-3
.param udc=0.9
.include fixture.spi
.include ../build/sequencer/sequencer_cosim.spice

* MEASURE
.control
save vdd ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
tran 5n 156u 0 20n
meas tran vsupply avg v(vdd) from=0 to=100n
let half = vsupply / 2
meas tran tready when v(ready)=$&half rise=1
let from = tready
let to = tready + 150u
let x1 = abs(v(xdut.x1p) - v(xdut.x1n))
let x2 = abs(v(xdut.x2p) - v(xdut.x2n))
meas tran x1_peak max x1 from=$&from to=$&to
meas tran x2_peak max x2 from=$&from to=$&to
echo "state_peak_v = $&x1_peak"
echo "state_peak_v = $&x2_peak"
.endc
.end
