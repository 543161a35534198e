Tekra comparator input-referred offset

* OPTIONS
.param tclk=250n vstep=60m nramp=40
.param vcm1='0.625*vdd'
.save v(vdd) v(q) v(inp_src) v(inn_src)

* FORCE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
.include ../build/bench/clock.spi
Rclk clk_src clk 100
Cclk clk 0 50f
Vcm cm 0 {vcm1}
* ramp up and down, 3 mV per period
Vdiff d 0 pwl(0 {-vstep} {2*tclk} {-vstep} {(2+nramp)*tclk} {vstep} {(4+nramp)*tclk} {vstep} {(4+2*nramp)*tclk} {-vstep})
Ep inp_src cm d 0 0.5
En inn_src cm d 0 -0.5
Rsp inp_src inp 10k     $ integrator output
Rsn inn_src inn 10k
Csp inp 0 50f
Csn inn 0 50f

* DUT
Xdut vdd 0 clk en inp inn q qb comparator
Cq q 0 10f
Cqb qb 0 10f

* MEASURE
.tran 1n {(6+2*nramp)*tclk}
.control
run

* The offset is the mean of the inputs at which q flips up and down, so the
* ramp step and the decision delay cancel. A missing flip reads 1 V.
let flip_up = 1
let flip_down = 1
meas tran t_up when v(q)=0.5*v(vdd) rise=1 td=375n
meas tran t_down when v(q)=0.5*v(vdd) fall=1 td=10.6u
let vin = v(inp_src) - v(inn_src)
if length(t_up) > 0
  meas tran flip_up find vin at=t_up
end
if length(t_down) > 0
  meas tran flip_down find vin at=t_down
end
let offset = 500*(flip_up + flip_down)
echo "offset_mv = $&offset"
.endc
.end
