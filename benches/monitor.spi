* MONITOR AMPLIFIER
* The source impedance of each output of the monitor amplifier. The fit, the block runs and the
* converter fixture all use this one value, so the estimator's gain holds for a source within
* the range given in the datasheet.
.param rs_mon=2k

* MONITOR REFERENCE
* The monitor's 5 uA reference, a PMOS mirror on its own supply, so that the IP's supply
* carries only what the IP draws.
.subckt monitor_reference supply out
iref0 gate 0 5u
xmref1 gate gate supply supply sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmref2 out gate supply supply sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends monitor_reference
