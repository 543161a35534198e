* CONVERTER FIXTURE
.param period=250n t_en=0.5u full_scale=0.3 iref_nom=5u
.param phase={fin == 0 ? 1.5707963268 : 0}

* SUPPLIES
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vrefsup vdd_ref 0 {vdd}

* CLOCK AND ENABLE
* 1 ns edges behind the driver's 100 Ohm and 50 fF, 250 ns period, first rising edge at 100 ns
.include ../build/bench/clock.spi
rclk clk_src clk 100
cclk clk 0 50f
* en falls at t_sleep and rises again at t_wake. Both defaults lie beyond every run.
.param t_sleep=10 t_wake=20
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd} {t_sleep} {vdd} {t_sleep+1n} 0 {t_wake} 0 {t_wake+1n} {vdd})
ren en_src en 100
cen en 0 50f

* REFERENCE
* The monitor's reference is a PMOS mirror on its own supply, so vsup carries only what the IP draws.
iref0 ref_gate 0 {iref_nom}
xmref1 ref_gate ref_gate vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmref2 iref_out ref_gate vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
viref iref_out iref 0

* MONITOR AMPLIFIER
.include monitor.spi
bup up_src 0 v = v(vcm) + 0.5*{full_scale}*{udc}*sin(2*pi*{fin}*time + {phase})
bun un_src 0 v = v(vcm) - 0.5*{full_scale}*{udc}*sin(2*pi*{fin}*time + {phase})
rsp up_src inp {rs_mon}
rsn un_src inn {rs_mon}

* NEXT STAGE
xls1 s1_load s1 vdd_bench 0 sg13g2_inv_1
xls2 s2_load s2 vdd_bench 0 sg13g2_inv_1
xlrd ready_load ready vdd_bench 0 sg13g2_inv_1

* DUT
xdut vdd 0 inp inn vcm iref clk en s1 s2 ready tekra
.include ../circuits/tekra.spice
.include ../circuits/int1.spice
