pfd bench: up/dn widths at offsets of 0, +-0.5 and +-2 ns, t_reset, the ref-path delay and the release from rstn
* Five pfd instances share one reference (250 MHz CMOS, 50 ohm, 60 ps edges); each has its own
* divider source, the same waveform delayed by dref plus its offset (positive: ref before div, so
* up). dref stands for the pfd's own ref-path delay (0.75 ns, about tt's), so the offsets are
* those at the flip-flops to within the corner's difference from it; the delay itself is printed.
* RA..RD share refd, which clocks the retimer of div_rstn (a kit flip-flop, D and RESET_B on
* div_rstn, as in netlist/haglo.sp) and is the pfd's ref. Each has its own tspc_div8 held by the
* retimer's output, clocked at 2 GHz (50 ps edges, 50 ohm) with its rising edges 0.1, 0.225,
* 0.35 or 0.475 ns after each 0.5 ns from 0, so the four first divided edges span the /8's
* release window. Held clear through the refd edges at 2, 6 and 10 ns, released by div_rstn at
* 11 ns, so the refd edge at 14 ns releases them.
* Each pfd is loaded by a fll_pump, biased by the real bias block (four instances: each has
* three 10 uA outputs); out held at 0.6 V, en = 1.
* Widths are measured on the fifth cycle (reference edge at 18 ns), at vdd/2.
.include ../netlist/bias.sp
.include ../netlist/pfd.sp
.include ../netlist/fll_pump.sp
.include ../netlist/tspc_div8.sp

.param tref=4n dref=0.75n

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vref refs 0 PULSE(0 {vdd} 2n 60p 60p {tref/2-60p} {tref})
Vclr act_clr 0 0
Vout out 0 0.6

* bias: two blocks, their 50 uA outputs into consumer-like diodes
.subckt bias_load vdd pd i1 i2 i3
Xb vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv i1 i2 i3 bias
XLvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLcvt ib_cvt ib_cvt 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends bias_load
Xb1 vdd pd ib0 ibp1 ibm1 bias_load
Xb2 vdd pd ibp2 ibm2 ibr bias_load

* one divider source at offset off, the pfd and its fll_pump
.subckt pfd_load vdd ref div up dn rstn act_clr out ib off=0
Vdiv divs 0 PULSE(0 {vdd} {2n+dref+off} 60p 60p {tref/2-60p} {tref})
Rdiv divs div 50
Xp vdd 0 ref div up dn rstn pfd
Xf vdd 0 up dn vdd out act act_clr ib fll_pump
Cact act 0 3f
.ends pfd_load

Rr0  refs r0  50
Rrp1 refs rp1 50
Rrm1 refs rm1 50
Rrp2 refs rp2 50
Rrm2 refs rm2 50
X0  vdd r0  d0  up0  dn0  vdd act_clr out ib0  pfd_load off=0
Xp1 vdd rp1 dp1 upp1 dnp1 vdd act_clr out ibp1 pfd_load off=0.5n
Xm1 vdd rm1 dm1 upm1 dnm1 vdd act_clr out ibm1 pfd_load off=-0.5n
Xp2 vdd rp2 dp2 upp2 dnp2 vdd act_clr out ibp2 pfd_load off=2n
Xm2 vdd rm2 dm2 upm2 dnm2 vdd act_clr out ibm2 pfd_load off=-2n

* RA..RD: release; div_rstn rises at 11 ns, the retimer releases on the refd edge at 14 ns
Rrd refs rd 50
Vdr drs 0 PWL(0 0 11n 0 11.05n {vdd})
Xdrb div_rstn drs vdd 0 sg13g2_buf_1
Xret rstq rd div_rstn div_rstn vdd 0 sg13g2_dfrbpq_1
Xb3 vdd pd ibra ibrb ibrc bias_load
Xb4 vdd pd ibrd ibx1 ibx2 bias_load
XLx1 ibx1 ibx1 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLx2 ibx2 ibx2 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* a released pfd: its /8 on a 2 GHz clock of phase ph, the pfd, its fll_pump
.subckt rel_load vdd ref rstn up dn act_clr out ib ph=0
Vck cks 0 PULSE(0 {vdd} {ph} 50p 50p 200p 500p)
Rck cks clk 50
Xd8 vdd 0 clk rstn div tspc_div8
Xp vdd 0 ref div up dn rstn pfd
Xf vdd 0 up dn vdd out act act_clr ib fll_pump
Cact act 0 3f
.ends rel_load

Xra vdd rd rstq upa dna act_clr out ibra rel_load ph=0.1n
Xrb vdd rd rstq upb dnb act_clr out ibrb rel_load ph=0.225n
Xrc vdd rd rstq upc dnc act_clr out ibrc rel_load ph=0.35n
Xrd vdd rd rstq upd dnd act_clr out ibrd rel_load ph=0.475n

.option method=trap
.tran 2p 22n

* pulses of cycle 4: for ref first, search from 17.8 ns; for div first, from 16.2 ns
.meas tran tu0   TRIG v(up0)  VAL='vdd/2' RISE=1 TD=16.2n TARG v(up0)  VAL='vdd/2' FALL=1 TD=16.2n
.meas tran td0   TRIG v(dn0)  VAL='vdd/2' RISE=1 TD=16.2n TARG v(dn0)  VAL='vdd/2' FALL=1 TD=16.2n
.meas tran tup1  TRIG v(upp1) VAL='vdd/2' RISE=1 TD=17.8n TARG v(upp1) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tdp1  TRIG v(dnp1) VAL='vdd/2' RISE=1 TD=17.8n TARG v(dnp1) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tum1  TRIG v(upm1) VAL='vdd/2' RISE=1 TD=16.2n TARG v(upm1) VAL='vdd/2' FALL=1 TD=16.2n
.meas tran tdm1  TRIG v(dnm1) VAL='vdd/2' RISE=1 TD=16.2n TARG v(dnm1) VAL='vdd/2' FALL=1 TD=16.2n
.meas tran tup2  TRIG v(upp2) VAL='vdd/2' RISE=1 TD=17.8n TARG v(upp2) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tdp2  TRIG v(dnp2) VAL='vdd/2' RISE=1 TD=17.8n TARG v(dnp2) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tum2  TRIG v(upm2) VAL='vdd/2' RISE=1 TD=16.2n TARG v(upm2) VAL='vdd/2' FALL=1 TD=16.2n
.meas tran tdm2  TRIG v(dnm2) VAL='vdd/2' RISE=1 TD=16.2n TARG v(dnm2) VAL='vdd/2' FALL=1 TD=16.2n
.meas tran up_0_ps     param='tu0*1e12'
.meas tran dn_0_ps     param='td0*1e12'
.meas tran up_p0p5_ps  param='tup1*1e12'
.meas tran dn_p0p5_ps  param='tdp1*1e12'
.meas tran up_m0p5_ps  param='tum1*1e12'
.meas tran dn_m0p5_ps  param='tdm1*1e12'
.meas tran up_p2_ps    param='tup2*1e12'
.meas tran dn_p2_ps    param='tdp2*1e12'
.meas tran up_m2_ps    param='tum2*1e12'
.meas tran dn_m2_ps    param='tdm2*1e12'
* t_reset: the shortest pulse (the later input's); the reset delay: later output high to RESET_B low
.meas tran treset_ps param='min(min(min(tdp1,tum1),min(tdp2,tum2)),min(tu0,td0))*1e12'
.meas tran trd TRIG v(dnp1) VAL='vdd/2' RISE=1 TD=17.8n TARG v(xp1.xp.rstb) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran trst_dly_ps param='trd*1e12'
* the gain: width difference over offset (1 = linear), from +-2 ns
.meas tran gain_pd param='((tup2-tdp2)-(tum2-tdm2))/4n'

* the ref-path delay: ref at the pfd's port to its flip-flop's clock
.meas tran trefdl TRIG v(r0) VAL='vdd/2' RISE=1 TD=17.5n TARG v(x0.xp.ref_dl) VAL='vdd/2' RISE=1 TD=17.5n
.meas tran ref_delay_ps param='trefdl*1e12'

* release: up and dn stay low through the refd edges at 2, 6 and 10 ns while held
.meas tran up_hold_max_v max v(upa) from=0.5n to=14n
.meas tran dn_hold_max_v max v(dna) from=0.5n to=14n
* rstn's rise (retimer clock-to-Q) and the pfd's reset release, ahead of the releasing edge at
* the flip-flop's clock
.meas tran t_rd14_s WHEN v(rd)='vdd/2' RISE=1 TD=13.5n
.meas tran t_rstq_s WHEN v(rstq)='vdd/2' RISE=1
.meas tran t_rstb_s WHEN v(xra.xp.rstb)='vdd/2' RISE=1 TD=13.5n
.meas tran t_refdl_s WHEN v(xra.xp.ref_dl)='vdd/2' RISE=1 TD=13.5n
.meas tran rstq_delay_ps param='(t_rstq_s-t_rd14_s)*1e12'
.meas tran rel_lead_ps param='(t_refdl_s-t_rstq_s)*1e12'
.meas tran rstb_lead_ps param='(t_refdl_s-t_rstb_s)*1e12'
* the first pair after the release: the leading pulse the offset plus t_reset, the other t_reset
.meas tran tua TRIG v(upa) VAL='vdd/2' RISE=1 TD=13.5n TARG v(upa) VAL='vdd/2' FALL=1 TD=13.5n
.meas tran tda TRIG v(dna) VAL='vdd/2' RISE=1 TD=13.5n TARG v(dna) VAL='vdd/2' FALL=1 TD=13.5n
.meas tran tub TRIG v(upb) VAL='vdd/2' RISE=1 TD=13.5n TARG v(upb) VAL='vdd/2' FALL=1 TD=13.5n
.meas tran tdb TRIG v(dnb) VAL='vdd/2' RISE=1 TD=13.5n TARG v(dnb) VAL='vdd/2' FALL=1 TD=13.5n
.meas tran tuc TRIG v(upc) VAL='vdd/2' RISE=1 TD=13.5n TARG v(upc) VAL='vdd/2' FALL=1 TD=13.5n
.meas tran tdc TRIG v(dnc) VAL='vdd/2' RISE=1 TD=13.5n TARG v(dnc) VAL='vdd/2' FALL=1 TD=13.5n
.meas tran tud TRIG v(upd) VAL='vdd/2' RISE=1 TD=13.5n TARG v(upd) VAL='vdd/2' FALL=1 TD=13.5n
.meas tran tdd TRIG v(dnd) VAL='vdd/2' RISE=1 TD=13.5n TARG v(dnd) VAL='vdd/2' FALL=1 TD=13.5n
* the first divided edge after the releasing refd edge, and up minus dn width (the pair's offset)
.meas tran t_da_s WHEN v(xra.div)='vdd/2' RISE=1 TD=13.5n
.meas tran t_db_s WHEN v(xrb.div)='vdd/2' RISE=1 TD=13.5n
.meas tran t_dc_s WHEN v(xrc.div)='vdd/2' RISE=1 TD=13.5n
.meas tran t_dd_s WHEN v(xrd.div)='vdd/2' RISE=1 TD=13.5n
.meas tran release_a_ps param='(t_da_s-t_rd14_s)*1e12'
.meas tran release_b_ps param='(t_db_s-t_rd14_s)*1e12'
.meas tran release_c_ps param='(t_dc_s-t_rd14_s)*1e12'
.meas tran release_d_ps param='(t_dd_s-t_rd14_s)*1e12'
.meas tran rel_a_diff_ps param='(tua-tda)*1e12'
.meas tran rel_b_diff_ps param='(tub-tdb)*1e12'
.meas tran rel_c_diff_ps param='(tuc-tdc)*1e12'
.meas tran rel_d_diff_ps param='(tud-tdd)*1e12'
.meas tran rel_width_max_ps param='max(max(max(tua,tda),max(tub,tdb)),max(max(tuc,tdc),max(tud,tdd)))*1e12'
.end
