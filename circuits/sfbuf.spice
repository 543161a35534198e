.subckt sfbuf vdd vss x2p x2n tp tn ib en

* ENABLE
XMei enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter, no static load
XMeip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter, no static load
XMpdb ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps the sink gates in power-down

* POWER-DOWN PULL-DOWNS
* x2 is pulled to en rather than to vss. While converting, en sits above x2 and the gate at 0 V
* holds the device off by the whole of x2, so it leaks 0.9 pA at fast and 85 C instead of 0.7 nA,
* whose mismatch would offset x2 by about 7 mV.
XMzp x2p enb en vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ empties x2 into en within 0.1 us at fast, 3.5 pS off
XMzn x2n enb en vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches XMzp
* tp and tn are left free. Held at vss, they would leave the followers at zero gate-source
* voltage, and the leakage of those low-threshold devices adds about 0.16 uA at fast.

* FOLLOWERS
XMb0 ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA reference diode
XMsp tp ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA sink, ten times the T-network current
XMsn tn ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches XMsp
XMfp vdd x2p tp vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ long and wide for a low threshold, 0.19 V headroom at -40 C
XMfn vdd x2n tn vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches XMfp

.ends sfbuf
