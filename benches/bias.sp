Tekra bias start-up: output currents and common-mode taps against iref

* OPTIONS
.param t_en=0.5u iref_nom=5u
.save v(en) v(vdd) v(vcm) v(vcm1) i(vmota) i(vmgm) i(vmsf) i(vmdac) i(vsup) i(viref)

* FORCE
vsup vdd 0 {vdd}
vrefsup vdd_ref 0 {vdd}
* en with a 1 ns edge behind the driver's 100 Ohm and 50 fF
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren en_src en 100
cen en 0 50f
* The monitor's reference is a PMOS mirror on its own supply, as in the converter fixture.
iref0 ref_gate 0 {iref_nom}
xmref1 ref_gate ref_gate vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmref2 iref_out ref_gate vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
viref iref_out iref 0

* DUT
xdut vdd 0 iref en vcm vcm1 ib_ota ib_gm ib_sf ib_dac bias
cwvcm vcm 0 30f       $ divider tap to dacr and the pin
cwvcm1 vcm1 0 30f     $ divider tap to ota and gmc
cwib1 ib_ota 0 15f    $ bias line to the ota
cwib2 ib_gm 0 15f     $ bias line to gmc
cwib3 ib_sf 0 15f     $ bias line to sfbuf
cwib4 ib_dac 0 15f    $ bias line to daci

* LOADS
* Each line ends in the reference diode of its block: 2 um by 4 um, and two 4 um by 2 um
* fingers in gmc.
vmota ib_ota dota 0
vmgm ib_gm dgm 0
vmsf ib_sf dsf 0
vmdac ib_dac ddac 0
xdota dota dota 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdgm dgm dgm 0 0 sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xdsf dsf dsf 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xddac ddac ddac 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* MEASURE
* Figures are read at the end of the run. Start-up is the last time after en that any
* line is more than 2 % off its final current or a tap more than 10 mV off its final
* level, the bands of the wake-up bench.
.control
tran 5n 6u 0 20n
let n = length(time) - 1
let iref_ua = i(viref)[n]*1e6
let i_min = 1
let i_max = 0
let late = 0
foreach line vmota vmgm vmsf vmdac
  let now = i($line)[n]
  let i_min = i_min + (now lt i_min)*(now - i_min)
  let i_max = i_max + (now gt i_max)*(now - i_max)
  let wrong = abs(i($line) - now) gt 0.02*abs(now)
  let last = vecmax(wrong*time)
  let late = late + (last gt late)*(last - late)
end
foreach tap vcm vcm1
  let wrong = abs(v($tap) - v($tap)[n]) gt 0.01
  let last = vecmax(wrong*time)
  let late = late + (last gt late)*(last - late)
end
let ib_min_ua = i_min*1e6
let ib_max_ua = i_max*1e6
let ratio_min = ib_min_ua/iref_ua
let ratio_max = ib_max_ua/iref_ua
let startup_us = (late - 0.5e-6)*1e6
let vcm_error_mv = 1000*(v(vcm)[n] - v(vdd)[n]/2)
let vcm1_error_mv = 1000*(v(vcm1)[n] - 0.625*v(vdd)[n])
let idd_ua = (-i(vsup)[n] + i(viref)[n])*1e6
echo "iref_ua = $&iref_ua"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "vcm_error_mv = $&vcm_error_mv"
echo "vcm1_error_mv = $&vcm1_error_mv"
echo "startup_us = $&startup_us"
echo "idd_ua = $&idd_ua"
.endc
.end
