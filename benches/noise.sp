Tekra int1 input-referred noise in the signal band

* OPTIONS
.param vcm='vdd/2' vcm1='0.625*vdd' vtap=0.4
.param fs_rms=0.15     $ -3 dBFS tone at 300 mV differential full scale

* FORCE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst 0 0
Iib vdd ib 2u
Vcm vcm 0 {vcm}
Vcm1 vcm1 0 {vcm1}
Vtap tp 0 {vtap}
Vtan tn 0 {vtap}
Vin up vcm dc 0 ac 1
Vun un vcm 0
Vdp dp vcm 0           $ parked dacr ends
Vdn dn vcm 0

* DUT
Xota vdd 0 vgp vgn x1p x1n x1p x1n vcm1 ib en ota
Xrc vdd 0 up un vgp vgn x1p x1n dp dn tp tn rst int1_rc
Cwgp vgp 0 1f
Cwgn vgn 0 1f
Clp x1p 0 0.3p
Cln x1n 0 0.3p

* MEASURE
.control
noise v(x1p, x1n) vin dec 50 20 20k
setplot noise2
let vn_rms = inoise_total
let snr_db = -1
if vn_rms > 0
  let snr_db = 20*log10(0.15/vn_rms)
end
let vn_rms_uv = vn_rms*1e6
echo "vn_rms_uv = $&vn_rms_uv"
echo "snr_db = $&snr_db"
.endc
.end
