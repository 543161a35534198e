Tekra gmc common-mode loop gain with converter loads

* OPTIONS
.param vcm='vdd/2' vcm1='0.625*vdd'

* FORCE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst 0 0
Vpark park 0 {vdd}
Vs s2 0 0
Vsb s2b 0 {vdd}
Igm vdd ibg 2u
Idac vdd ibd 2u
Isf vdd ibs 2u
Vcm vcm 0 {vcm}
Vcm1 vcm1 0 {vcm1}
Vx1p x1p vcm1 dc 0 ac 0     $ ota outputs at rest
Vx1n x1n vcm1 dc 0 ac 0

* DUT
Xgm vdd 0 x1p x1n x2p x2n cmsp cmsn vcm1 ibg rst en gmc
Xdi vdd 0 s2 s2b park x2p x2n ibd daci
Xsf vdd 0 x2p x2n tp tn ibs en sfbuf

* LOADS
* T-network of int1_rc into the virtual grounds, which sit at vcm.
XRap tp tnp 0 rppd w=0.5u l=1900u b=0
XRan tn tnn 0 rppd w=0.5u l=1900u b=0
XRsh tnp tnn 0 rppd w=0.5u l=38u b=0
XRbp tnp vcm 0 rppd w=0.5u l=1900u b=0
XRbn tnn vcm 0 rppd w=0.5u l=1900u b=0
Ccmpp x2p 0 50f     $ comparator input
Ccmpn x2n 0 50f
Cwp x2p 0 15f       $ wire
Cwn x2n 0 15f

* The common-mode loop is opened at the sense ports. The inductors close it
* for the operating point, and the probe drives both sense ports alike.
Lbp x2p cmsp 1g
Lbn x2n cmsn 1g
Cip probe cmsp 1
Cin probe cmsn 1
Vprobe probe 0 dc 0 ac 1

* MEASURE
.control
op
let x2cm_mv = 1000*((v(x2p) + v(x2n))/2 - v(vcm1))
echo "x2_cm_error_mv = $&x2cm_mv"
ac dec 40 10 1g
let loop = -(v(x2p) + v(x2n))/(v(cmsp) + v(cmsn))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let turns = floor((180 - loop_deg[0])/360)
let loop_deg = loop_deg + 360*turns
let pm_deg = -1
let ugf_hz = -1
meas ac ugf when loop_db=0 fall=1
if ugf > 0
  meas ac phase_at_ugf find loop_deg at=ugf
  let pm_deg = 180 + phase_at_ugf
  let ugf_hz = ugf
end
let loop_dc_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "cm_ugf_hz = $&ugf_hz"
echo "cm_loop_dc_db = $&loop_dc_db"

* int2 DC gain, x2 over x1 at 1 Hz. The sense ports see the probe at AC ground, which a
* differential signal does not need.
alter vprobe acmag=0
alter vx1p acmag=0.5
alter vx1n acmag=0.5
alter vx1n acphase=180
ac lin 1 1 1
let int2_gain = mag(v(x2p) - v(x2n))
echo "int2_dc_gain = $&int2_gain"
.endc
.end
