Tekra OTA differential loop gain inside the first integrator

* OPTIONS
.param vcm='vdd/2' vcm1='0.625*vdd' vtap=0.4
.param uv=1 ui=0

* FORCE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst 0 0
Iib vdd ib 2u
Vcm vcm 0 {vcm}
Vcm1 vcm1 0 {vcm1}
Vtap tap 0 {vtap}
Rsup vcm up 100
Rsun vcm un 100
Rdp vcm dp 100     $ parked dacr drivers
Rdn vcm dn 100
Rtp tap tp 20k     $ follower output resistance
Rtn tap tn 20k

* DUT
* The loop is broken between the OTA outputs and x1, so the wrapper int1 is
* written out here with its wire loads. The CMFB senses the OTA side and stays closed.
Xota vdd 0 vgp vgn outp outn outp outn vcm1 ib en ota
Xrc vdd 0 up un vgp vgn x1p x1n dp dn tp tn rst int1_rc
Cwgp vgp 0 1f
Cwgn vgn 0 1f
Clp x1p 0 0.3p     $ gmc, comparator and wire
Cln x1n 0 0.3p

* Differential probe after Tian: series sources and injected currents of
* opposite sign on the two sides.
Vprp outp x1p dc 0 ac {uv}
Vprn outn x1n dc 0 ac {-uv}
Iprp 0 outp dc 0 ac {ui}
Iprn 0 outn dc 0 ac {-ui}

* MEASURE
.control
alterparam uv=1
alterparam ui=0
reset
ac dec 40 10 1g
let vx = (v(outp) - v(outn))/2
let ix = (i(vprp) - i(vprn))/2
alterparam uv=0
alterparam ui=1
reset
ac dec 40 10 1g
let vy = (v(outp) - v(outn))/2
let iy = (i(vprp) - i(vprn))/2
let loop = -1/(1 - 1/(2*(ac1.ix*vy - ac1.vx*iy) + ac1.vx + iy))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
* cph starts on an arbitrary branch: bring the first point into (-180, 180]
let turns = floor((180 - loop_deg[0])/360)
let loop_deg = loop_deg + 360*turns
let pm_deg = -1
let ugf_hz = -1
let ugf = -1
meas ac ugf when loop_db=0 fall=1
if ugf > 0
  meas ac phase_at_ugf find loop_deg at=ugf
  let pm_deg = 180 + phase_at_ugf
  let ugf_hz = ugf
end
let loop_dc_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "loop_ugf_hz = $&ugf_hz"
echo "loop_10hz_db = $&loop_dc_db"
print loop_deg[0] loop_db[80] loop_deg[80] loop_db[160] loop_deg[160]
wrdata loop.txt loop_db loop_deg
.endc
.end
