Tekra x2 follower gain and headroom into the T-network

* OPTIONS
.param vcm='vdd/2' vcm1='0.625*vdd'

* FORCE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Isf vdd ibs 2u
Vcm vcm 0 {vcm}
Vcm1 vcm1 0 {vcm1}
Vdiff diff 0 0
Ep x2p_src vcm1 diff 0 0.5
En x2n_src vcm1 diff 0 -0.5
Rsp x2p_src x2p 10k     $ gmc output
Rsn x2n_src x2n 10k

* DUT
Xsf vdd 0 x2p x2n tp tn ibs en sfbuf
Cwp tp 0 10f        $ wire
Cwn tn 0 10f

* LOADS
XRap tp tnp 0 rppd w=0.5u l=1900u b=0
XRan tn tnn 0 rppd w=0.5u l=1900u b=0
XRsh tnp tnn 0 rppd w=0.5u l=38u b=0
XRbp tnp vcm 0 rppd w=0.5u l=1900u b=0
XRbn tnn vcm 0 rppd w=0.5u l=1900u b=0

* MEASURE
* x2 is swept differentially to plus and minus 0.15 V per side. Each side's
* gain is taken on the interior points, where the central difference is defined.
.control
dc vdiff -0.3 0.3 0.01
let gain_p = deriv(v(tp))/deriv(v(x2p))
let gain_n = deriv(v(tn))/deriv(v(x2n))
let n = length(gain_p)
let inner_p = gain_p[1,n-2]
let inner_n = gain_n[1,n-2]
let gain_min = vecmin(inner_p)
let gain_max = vecmax(inner_p)
if vecmin(inner_n) < gain_min
  let gain_min = vecmin(inner_n)
end
if vecmax(inner_n) > gain_max
  let gain_max = vecmax(inner_n)
end
let gain_mean = (mean(inner_p) + mean(inner_n))/2
let gain_spread_pct = 100*(gain_max - gain_min)/gain_mean
let low_p = vecmin(v(tp))
let low_n = vecmin(v(tn))
let tnode_min_v = low_p
if low_n < low_p
  let tnode_min_v = low_n
end
let x2cm = v(vcm1)[0]
let shift_v = x2cm - (v(tp)[(n-1)/2] + v(tn)[(n-1)/2])/2
echo "gain_min = $&gain_min"
echo "gain_spread_pct = $&gain_spread_pct"
echo "tnode_min_v = $&tnode_min_v"
echo "level_shift_v = $&shift_v"
.endc
.end
