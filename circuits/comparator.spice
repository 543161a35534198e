.subckt comparator vdd vss clk en inp inn q qb

* STRONGARM
* en opens the foot of the tail instead of gating clk. With en low the precharge keeps
* toggling on nodes that are already high, so the running clock draws nothing from vdd.
XMf foot en vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u      ; twice the tail width, so the foot adds little drop
XMt tail clk foot vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u      ; low drop so the pair keeps overdrive at 1.08 V, -40 C
XMip dip inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u       ; 2 um2 per side for the offset budget
XMin din inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u       ; matches XMip
XMnp lp ln dip vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; latch offset seen through the pair gain
XMnn ln lp din vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; matches XMnp
XMpp lp ln vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; latch offset seen through the pair gain
XMpn ln lp vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; matches XMpp
XMrp lp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u      ; precharge within a half period
XMrn ln clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u      ; matches XMrp
XMrdp dip clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; clears the pair drains, no memory
XMrdn din clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; matches XMrdp

* BUFFERS
* With en low XMbf opens and XMep1 and XMep2 raise set and reset together, which clears both
* latch outputs. The latch then starts from an arbitrary state when en rises.
XMbf bfoot en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; carries only the buffer edges
XMbp1 set lp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; same load on lp whatever the last decision
XMbn1 set lp bfoot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; matches XMbp1
XMbp2 reset ln vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; matches XMbp1
XMbn2 reset ln bfoot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; matches XMbn1
XMep1 set en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u       ; static, minimum
XMep2 reset en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u     ; static, minimum

* SR LATCH
XMsp1 s1 reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; NOR series pair, drives the dacr pull-down and 30 fF of wire
XMsp2 q qb s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; NOR series pair
XMsn1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; NOR
XMsn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; NOR
XMsp3 s2 set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; matches XMsp1
XMsp4 qb q s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; matches XMsp2
XMsn3 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; NOR
XMsn4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       ; NOR
.ends comparator
