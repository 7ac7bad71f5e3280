divider chain and reference buffer: delays, and the /8's release on a reference edge
* Drive: a 4 GHz differential sine at vco_buf's output levels (vdd - 0.29 V common mode,
* 0.31 V peak a side) through vco_buf's 293 ohm load a side, into the real cml_div2, then the
* real cml2cmos and tspc_div8. The vco_buf's own delay is not in this deck.
* Reference: 250 MHz CMOS, 60 ps edges, through 50 ohm into the real ref_buf; ref, refb and
* pulse carry the sspd's gates as capacitance. refd feeds the real pfd (with its ref-path
* delay), a tspc_div4 (clk_log) and the retimer of div_rstn (a kit flip-flop clocked by refd,
* D and RESET_B on div_rstn, as in netlist/haglo.sp), whose output holds the /8 and the pfd;
* fdiv also feeds the clk_cnt tspc_div4. div_rstn from a kit buffer rises at trel.
* Bias: the real bias block.
.include ../netlist/bias.sp
.include ../netlist/cml_div2.sp
.include ../netlist/cml2cmos.sp
.include ../netlist/tspc_div8.sp
.include ../netlist/tspc_div4.sp
.include ../netlist/ref_buf.sp
.include ../netlist/pfd.sp
.option method=trap

* tmax 20p: every delay within 7 ps of 10p steps at tt, slow and fast
.param fvco=4e9 tref={16/fvco} trel=6.3n tstop=14.5n tmax=20p

Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 {vdd}

Xbias vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
XLvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLss  ib_ss  ib_ss  0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll ib_fll ib_fll 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vco_buf's outputs: Thevenin of its 293 ohm loads; the lane_driver's input on each side
Vbp vbp 0 sin({vdd-0.29} 0.31 {fvco} 0 0 0)
Vbn vbn 0 sin({vdd-0.29} 0.31 {fvco} 0 0 180)
Rbp vbp bufp 293
Rbn vbn bufn 293
Clp bufp 0 25f
Cln bufn 0 25f

* divider chain
Xdiv2 vdd 0 bufp bufn d2p d2n en ib_div cml_div2
Xc2c vdd 0 d2p d2n clk2g en ib_cvt cml2cmos
Xdiv8 vdd 0 clk2g div_rstq fdiv tspc_div8
Xdivc vdd 0 fdiv vdd clk_cnt tspc_div4
Ccnt clk_cnt 0 3f

* reference path; the sspd's switch and pump gates on ref, refb and pulse
Vrefs refs 0 PULSE(0 {vdd} 1.25n 60p 60p {tref/2-60p} {tref})
Rref refs refin 50
Xrbuf vdd 0 refin en clk2g ref refb pulse refd ref_buf
Cref ref 0 15f
Crefb refb 0 15f
Cpulse pulse 0 5f
Xdivl vdd 0 refd vdd clk_log tspc_div4
Clog clk_log 0 3f

* div_rstn and its retimer on refd
Vdr drs 0 PWL(0 0 {trel} 0 {trel+50p} {vdd})
Xdrb div_rstn drs vdd 0 sg13g2_buf_1
Xret div_rstq refd div_rstn div_rstn vdd 0 sg13g2_dfrbpq_1

* pfd; the fll_pump's up and dn gates
Xpfd vdd 0 refd fdiv up dn div_rstq pfd
Cup up 0 12f
Cdn dn 0 12f

.save v(bufp) v(bufn) v(d2p) v(d2n) v(clk2g) v(fdiv) v(refin) v(refd) v(div_rstq)
+ v(xpfd.ref_dl) v(up) v(dn)
.tran 2p {tstop} 0 {tmax}
.end
