pfd bench: up/dn widths at offsets of 0, +-0.5 and +-2 ns, t_reset, and the release from rstn
* Five pfd instances share one reference (250 MHz CMOS, 50 ohm, 60 ps edges); each has its own
* divider source, the same waveform delayed by its offset (positive: ref before div, so up).
* A sixth, R, is held clear by rstn through three reference edges and then released: rstn
* comes from a kit flip-flop (the retimer of div_rstn) clocked by refd, 0.6 ns ahead of the
* pfd's reference (the matched delay in the refd path); R's divider source is held low until
* the release and then runs in phase with the reference.
* Each pfd is loaded by a fll_pump, biased by the real bias block (two instances: each has
* three 10 uA outputs); out held at 0.6 V, en = 1.
* Widths are measured on the fifth cycle (reference edge at 18 ns), at vdd/2.
.include ../netlist/bias.sp
.include ../netlist/pfd.sp
.include ../netlist/fll_pump.sp

.param tref=4n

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
Vdiv divs 0 PULSE(0 {vdd} {2n+off} 60p 60p {tref/2-60p} {tref})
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

* R: release; refd leads the pfd's reference by 0.6 ns, div_rstn rises at 11 ns
Vrefd refds 0 PULSE(0 {vdd} 1.4n 60p 60p {tref/2-60p} {tref})
Rrefd refds refd 50
Vdr drs 0 PWL(0 0 11n 0 11.05n {vdd})
Xdrb div_rstn drs vdd 0 sg13g2_buf_1
Xret rstn refd div_rstn vdd vdd 0 sg13g2_dfrbpq_1
Vdivr divrs 0 PULSE(0 {vdd} 14n 60p 60p {tref/2-60p} {tref})
Rdivr divrs divr 50
Rrr refs rr 50
Xpr vdd 0 rr divr upr dnr rstn pfd
Xfr vdd 0 upr dnr vdd out actr act_clr ibr fll_pump
Cactr actr 0 3f

.option method=trap
.tran 2p 22n

* pulses of cycle 4: for ref first, search from 17.8 ns; for div first, from 15.5 ns
.meas tran tu0   TRIG v(up0)  VAL='vdd/2' RISE=1 TD=15.5n TARG v(up0)  VAL='vdd/2' FALL=1 TD=15.5n
.meas tran td0   TRIG v(dn0)  VAL='vdd/2' RISE=1 TD=15.5n TARG v(dn0)  VAL='vdd/2' FALL=1 TD=15.5n
.meas tran tup1  TRIG v(upp1) VAL='vdd/2' RISE=1 TD=17.8n TARG v(upp1) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tdp1  TRIG v(dnp1) VAL='vdd/2' RISE=1 TD=17.8n TARG v(dnp1) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tum1  TRIG v(upm1) VAL='vdd/2' RISE=1 TD=15.5n TARG v(upm1) VAL='vdd/2' FALL=1 TD=15.5n
.meas tran tdm1  TRIG v(dnm1) VAL='vdd/2' RISE=1 TD=15.5n TARG v(dnm1) VAL='vdd/2' FALL=1 TD=15.5n
.meas tran tup2  TRIG v(upp2) VAL='vdd/2' RISE=1 TD=17.8n TARG v(upp2) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tdp2  TRIG v(dnp2) VAL='vdd/2' RISE=1 TD=17.8n TARG v(dnp2) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tum2  TRIG v(upm2) VAL='vdd/2' RISE=1 TD=15.5n TARG v(upm2) VAL='vdd/2' FALL=1 TD=15.5n
.meas tran tdm2  TRIG v(dnm2) VAL='vdd/2' RISE=1 TD=15.5n TARG v(dnm2) VAL='vdd/2' FALL=1 TD=15.5n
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

* release: up stays low through the reference edges at 2, 6 and 10 ns while held
.meas tran up_hold_max_v max v(upr) from=0.5n to=13.5n
.meas tran dn_hold_max_v max v(dnr) from=0.5n to=13.5n
* rstn's rise (retimer clock-to-Q) ahead of the first reference edge after it (14 ns)
.meas tran t_rstn_s WHEN v(rstn)='vdd/2' RISE=1
.meas tran t_ref14_s WHEN v(rr)='vdd/2' RISE=1 TD=13.5n
.meas tran rel_lead_ps param='(t_ref14_s-t_rstn_s)*1e12'
* the first pair after the release: both t_reset wide
.meas tran tur TRIG v(upr) VAL='vdd/2' RISE=1 TD=13.5n TARG v(upr) VAL='vdd/2' FALL=1 TD=13.5n
.meas tran tdr TRIG v(dnr) VAL='vdd/2' RISE=1 TD=13.5n TARG v(dnr) VAL='vdd/2' FALL=1 TD=13.5n
.meas tran up_rel_ps param='tur*1e12'
.meas tran dn_rel_ps param='tdr*1e12'
.meas tran rel_diff_ps param='(tur-tdr)*1e12'
.end
