.subckt comparator vdd vss clk en inp inn q qb

* CLOCK GATE
XMgp1 clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small gate, drives one inverter
XMgp2 clkb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; matches XMgp1
XMgn1 clkb clk gn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; NAND stack
XMgn2 gn1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; NAND stack
XMcp clkg clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; fast edge into the tail and four reset gates
XMcn clkg clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; fast edge into the tail
XMep enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u       ; static, minimum
XMen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u       ; static, minimum

* STRONGARM
XMt tail clkg vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; low drop so the pair keeps overdrive at 1.08 V, -40 C
XMip dip inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u      ; 2 um2 per side for the offset budget
XMin din inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u      ; matches XMip
XMnp lp ln dip vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; latch offset seen through the pair gain
XMnn ln lp din vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; matches XMnp
XMpp lp ln vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; latch offset seen through the pair gain
XMpn ln lp vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; matches XMpp
XMrp lp clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; precharge within a half period
XMrn ln clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; matches XMrp
XMrdp dip clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; clears the pair drains, no memory
XMrdn din clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; matches XMrdp

* SR LATCH
XMbp1 set lp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; buffer, same load on lp whatever the last decision
XMbn1 set lp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; buffer
XMbp2 reset ln vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; matches XMbp1
XMbn2 reset ln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; matches XMbn1
XMsp1 s1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; NOR series pair
XMsp2 sq sqb s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; NOR series pair
XMsn1 sq reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; NOR
XMsn2 sq sqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; NOR
XMsp3 s2 set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; matches XMsp1
XMsp4 sqb sq s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; matches XMsp2
XMsn3 sqb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; NOR
XMsn4 sqb sq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; NOR

* OUTPUTS
XMop1 qp1 sqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; NOR series pair, drives the dacr input
XMop2 q enb qp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; NOR series pair
XMon1 q sqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; NOR
XMon2 q enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; holds q low in power-down
XMoq1 qbp1 sq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; matches XMop1
XMoq2 qb enb qbp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; matches XMop2
XMoqn1 qb sq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; NOR
XMoqn2 qb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; holds qb low in power-down
.ends comparator
