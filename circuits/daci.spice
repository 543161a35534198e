.subckt daci vdd vss s sb park outp outn ib

* STEERING LOGIC
* Half a goes to outp when s or park is high, half b follows s alone. park is only high while
* the comparator holds s and sb low, so b then goes to outn and the halves split. sb is not
* needed, and park keeps half a on outp in every parked state.
XMna1 gan s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic, minimum size
XMna2 gan park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic, minimum size
XMpa1 na s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair, twice the width
XMpa2 gan park na vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair, twice the width
XMia gap gan vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter
XMiap gap gan vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter
XMib gbn s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic inverter
XMibp gbn s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic inverter

* BIAS
XMb0 ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 uA reference diode, unit of every sink below
XMb1 pb ib vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 0.5 uA for the cascode bias
XMb2 pb pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ PMOS diode of the bias branch
XMb3 cn pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirrors 0.5 uA into the cascode diode
XMb4 cd cd vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow and long for a gate-source voltage above the cascode's
XRb cn cd vss rppd w=0.5u l=580u b=0  $ 300 kOhm adds 0.15 V of tail headroom
XCcn cn vss cap_cmim w=10u l=10u  $ holds the cascode gate against switching kicks

* STEERED SINK
XMta ta ib vss vss sg13_lv_nmos w=2.4u l=4u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u  $ 2.4 uA, half of I_dac2
XMtb tb ib vss vss sg13_lv_nmos w=2.4u l=4u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u  $ matches XMta
XMca ca cn ta vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ cascode keeps the output resistance high
XMcb cb cn tb vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ matches XMca
XMsap outp gap ca vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ switch in triode, small drop
XMsan outn gan ca vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches XMsap
XMsbp outp s cb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches XMsap
XMsbn outn gbn cb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches XMsap

.ends daci
