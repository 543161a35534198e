Tekra dacr driver on-resistance and levels into Rdac

* OPTIONS
.param vcm='vdd/2' sup=1 park_on=0
.save v(vdd) v(vcm) v(dp) v(dn)

* FORCE
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vgp vgp 0 {vcm}     $ int1 virtual grounds
Vgn vgn 0 {vcm}
* The comparator's SR latch drives s and sb, the sequencer drives park and en.
Vs s_src 0 {sup*vdd}
Vsb sb_src 0 {(1-sup)*(1-park_on)*vdd}
Vpark park_src 0 {park_on*vdd}
Ven en_src 0 {vdd}
Rs s_src s 1k
Rsb sb_src sb 1k
Rpark park_src park 1k
Ren en_src en 100
Cs s 0 15f          $ comparator 1 to dacr
Csb sb 0 15f
Cpark park 0 30f
Cen en 0 30f

* DUT
Xdut vdd 0 vcm s sb park en dp dn dacr
Cwdp dp 0 20f       $ Rdac end, dacr beside int1_rc
Cwdn dn 0 20f

* LOADS
* Rdac of int1_rc, six 105 kOhm rppd units per side into a virtual ground
XRdacp1 dp dacp1 0 rppd w=0.5u l=206.5u b=0
XRdacp2 dacp1 dacp2 0 rppd w=0.5u l=206.5u b=0
XRdacp3 dacp2 dacp3 0 rppd w=0.5u l=206.5u b=0
XRdacp4 dacp3 dacp4 0 rppd w=0.5u l=206.5u b=0
XRdacp5 dacp4 dacp5 0 rppd w=0.5u l=206.5u b=0
XRdacp6 dacp5 vgn 0 rppd w=0.5u l=206.5u b=0
XRdacn1 dn dacn1 0 rppd w=0.5u l=206.5u b=0
XRdacn2 dacn1 dacn2 0 rppd w=0.5u l=206.5u b=0
XRdacn3 dacn2 dacn3 0 rppd w=0.5u l=206.5u b=0
XRdacn4 dacn3 dacn4 0 rppd w=0.5u l=206.5u b=0
XRdacn5 dacn4 dacn5 0 rppd w=0.5u l=206.5u b=0
XRdacn6 dacn5 vgp 0 rppd w=0.5u l=206.5u b=0

* A test current into each end reads its driver's resistance in parallel with Rdac.
Ipr 0 dp dc 0 ac 1
Inr 0 dn dc 0 ac 1

* MEASURE
* Both decisions are run, so each of the four drivers is measured once high and once low.
* The park run reads the switch resistance and the end's offset from vcm.
.control
let ron_high = 0
let ron_low = 0
let drop_high = 0
let rise_low = 0
let park_offset = 0
let park_ohm = 0
foreach state 1 0
  alterparam sup = $state
  alterparam park_on = 0
  reset
  op
  let vtop = v(vdd)
  let vhigh = v(dp)*$state + v(dn)*(1 - $state)
  let vlow = v(dn)*$state + v(dp)*(1 - $state)
  let drop = 1000*(vtop - vhigh)
  let lift = 1000*vlow
  let drop_high = drop_high + (drop gt drop_high)*(drop - drop_high)
  let rise_low = rise_low + (lift gt rise_low)*(lift - rise_low)
  ac lin 1 10 10
  let zhigh = mag(v(dp))*$state + mag(v(dn))*(1 - $state)
  let zlow = mag(v(dn))*$state + mag(v(dp))*(1 - $state)
  let ron_high = ron_high + (zhigh gt ron_high)*(zhigh - ron_high)
  let ron_low = ron_low + (zlow gt ron_low)*(zlow - ron_low)
end
alterparam sup = 0
alterparam park_on = 1
reset
op
let park_offset = 1000*abs(v(dp) - v(vcm))
let other = 1000*abs(v(dn) - v(vcm))
let park_offset = park_offset + (other gt park_offset)*(other - park_offset)
ac lin 1 10 10
let park_ohm = mag(v(dp))
let other = mag(v(dn))
let park_ohm = park_ohm + (other gt park_ohm)*(other - park_ohm)
echo "ron_high_ohm = $&ron_high"
echo "ron_low_ohm = $&ron_low"
echo "high_drop_mv = $&drop_high"
echo "low_level_mv = $&rise_low"
echo "park_ohm = $&park_ohm"
echo "park_offset_mv = $&park_offset"
.endc
.end
