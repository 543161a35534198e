.subckt dacr vdd vss vcm s sb park en dp dn

* CONTROL
XMei enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u          ; static, minimum
XMen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u          ; static, minimum
XMap1 ac1 park vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u       ; NOR series pair, double width
XMap2 act enb ac1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u        ; NOR series pair, double width
XMan1 act park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u       ; NOR
XMan2 act enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u        ; NOR

* DRIVE DECODE
XMa1p1 a1 s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          ; NAND, turns the 8 um driver off within 1 ns
XMa1p2 a1 act vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; NAND
XMa1n1 a1 s a1x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          ; NAND stack
XMa1n2 a1x act vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; NAND stack
XMa2p1 a2 sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; matches XMa1p1
XMa2p2 a2 act vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; matches XMa1p2
XMa2n1 a2 sb a2x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; matches XMa1n1
XMa2n2 a2x act vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; matches XMa1n2
XMb1p1 gdn a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u        ; NAND into a 2 um pull-down
XMb1p2 gdn en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u        ; NAND, holds dn low in power-down
XMb1n1 gdn a1 b1x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u        ; NAND stack
XMb1n2 b1x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u        ; NAND stack
XMb2p1 gdp a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u        ; matches XMb1p1
XMb2p2 gdp en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u        ; matches XMb1p2
XMb2n1 gdp a2 b2x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u        ; matches XMb1n1
XMb2n2 b2x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u        ; matches XMb1n2

* PARK DECODE
XMkp1 pkb park vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; NAND
XMkp2 pkb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; NAND
XMkn1 pkb park pkx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; NAND stack
XMkn2 pkx en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; NAND stack
XMki1 pk pkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; inverter
XMki2 pk pkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; inverter

* DRIVERS
XMh hv enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u        ; header, half the pull-up resistance budget
XMup dp a1 hv vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u         ; pull-up, in series with the header below 630 Ohm at 1.08 V
XMdp dp gdp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u          ; pull-down below 630 Ohm at 1.08 V, -40 C
XMun dn a2 hv vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u         ; matches XMup
XMdn dn gdn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u          ; matches XMdp

* PARK SWITCHES
XMtpn dp pk vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; carries no DC current, only settles the Rdac end
XMtpp dp pkb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; conducts with XMtpn near mid-rail at 1.08 V
XMtnn dn pk vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; matches XMtpn
XMtnp dn pkb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; matches XMtpp
.ends dacr
