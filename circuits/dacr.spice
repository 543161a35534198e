.subckt dacr vdd vss vcm s sb park en dp dn

* CONTROL
XMei enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u          ; static, minimum
XMen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u          ; static, minimum

* DRIVE DECODE
* The drivers follow s and sb without park. The comparator holds both low whenever park is
* high (park is the inverse of comp_en), so the drivers are then off and only the park
* switches act. The comparator latch lowers one input before raising the other, which
* keeps the drivers break-before-make.
XMa1p a1 s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u           ; turns the 16 um pull-up off within 1 ns
XMa1n a1 s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u         ; turns the pull-up on within 1 ns
XMa2p a2 sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          ; matches XMa1p
XMa2n a2 sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u        ; matches XMa1n

* PARK DECODE
XMkp1 pkb park vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; NAND
XMkp2 pkb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; NAND
XMkn1 pkb park pkx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; NAND stack
XMkn2 pkx en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; NAND stack
XMki1 pk pkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; inverter
XMki2 pk pkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; inverter

* DRIVERS
XMh hv enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u        ; header, half the pull-up resistance budget
XMup dp a1 hv vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u         ; pull-up, in series with the header below 630 Ohm at 1.08 V
XMdp dp sb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u           ; pull-down below 630 Ohm at 1.08 V, -40 C
XMun dn a2 hv vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u         ; matches XMup
XMdn dn s vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u            ; matches XMdp
XMzp dp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u          ; holds dp low in power-down, no load then
XMzn dn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u          ; matches XMzp

* PARK SWITCHES
XMtpn dp pk vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; carries no DC current, only settles the Rdac end
XMtpp dp pkb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; conducts with XMtpn near mid-rail at 1.08 V
XMtnn dn pk vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; matches XMtpn
XMtnp dn pkb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; matches XMtpp
.ends dacr
