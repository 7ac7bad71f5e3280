* Tri-state phase-frequency detector

.subckt pfd vdd vss ref div up dn rstn

* ref-path delay, about the /8's release after refd: the releasing refd edge
* reaches the flip-flop after rstn, beside the first div edge
Xdl_ref1 ref_d1 ref vdd vss sg13g2_dlygate4sd3_1
Xdl_ref2 ref_d2 ref_d1 vdd vss sg13g2_dlygate4sd3_1
Xdl_ref3 ref_dl ref_d2 vdd vss sg13g2_buf_1

* flip-flops, D tied high
Xff_up up ref_dl vdd rstb vdd vss sg13g2_dfrbpq_1
Xff_dn dn div vdd rstb vdd vss sg13g2_dfrbpq_1

* NAND of up and dn
XMna_pu nr up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna_pd nr dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna_nu nr up na_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna_nd na_x dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NAND with rstn: clears both flip-flops while rstn is low
* it stands in the reset delay, which must outlast the flip-flops' own reset
XMrs_pn nd1 nr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrs_pr nd1 rstn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrs_nn nd1 nr rs_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrs_nr rs_x rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* RESET_B driver, both flip-flops
XMd2_p rstb nd1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMd2_n rstb nd1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads; rstb's also keeps a linear capacitance on the reset node, whose gate
* load alone let the solver diverge there between resets (ss, 125 C)
Cw_rstb  rstb vss 3f     $ driver to twelve RESET_B gates in two flip-flops
Cw_nd1   nd1 vss 1f
Cw_nr    nr vss 1f
Cw_refdl ref_dl vss 1f

.ends pfd
