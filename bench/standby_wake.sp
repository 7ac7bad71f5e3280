* Wake from standby: detector, pumps and filter around the fitted oscillator
.include ../netlist/bias.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/cml2cmos.sp
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp
.include ../netlist/loop_filter.sp
.include ../netlist/fll_pump.sp
.include ../netlist/win_comp.sp

* vstart  vtune and C1's node at wake (the lock voltage where it slept, less the droop)
* tref    the reference's first rising edge
* ten     en rises (the wake); the pump side joins tpump later, geared for tgear
* isov    vdd keeps the pump side open throughout (the alignment run)
.param vstart=0.6 tref=2n ten=4n tpump=64n tgear=512n isov=0 tstop=40n tmax=10p fref=250e6

Vdd   vdd 0 {vdd}

* bias, pd low from a logic output
Vpd   pds 0 0
Rpd   pds pd 1k
Xbias vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
* the lane driver's input diode
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference: CMOS edges of 60 ps from a 50 ohm source, low until tref
Vref  refsrc 0 pulse(0 {vdd} {tref-30p} 60p 60p {0.5/fref-60p} {1/fref})
Rref  refsrc refin 50

* the logic's outputs through 1 kohm, as haglo_ctrl drives them in WAKE: en high at ten; iso
* low and gear high from ten + tpump (PUMP_CYC clk_log cycles), gear low tgear later (GEAR_CYC)
Vhigh highs 0 {vdd}
Vlow  lows 0 0
Ven   ens 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
Ren   ens en 1k
Viso  isos 0 pwl(0 {vdd} {ten+tpump} {vdd} {ten+tpump+50p} {isov})
Riso  isos iso 1k
Vgear gears 0 pwl(0 0 {ten+tpump} 0 {ten+tpump+50p} {isov > 0.5 ? 0 : vdd}
+ {ten+tpump+tgear} {isov > 0.5 ? 0 : vdd} {ten+tpump+tgear+50p} 0)
Rgear gears gear 1k
Rpre  lows preset 1k
Rps0  highs psel0 1k
Rps1  lows psel1 1k
Rtsel lows tsel 1k
Rfll  lows fll_en 1k
Rclr  highs act_clr 1k

* oscillator: the fitted phase model, started at phase phi0 (cycles) at time zero
.param fit_fnom=4e9 fit_fa=4e9 fit_va=0.6 fit_k1=0 fit_k2=0 fit_k3=0 fit_k4=0 fit_k5=0 fit_k6=0
.param fit_amp=0.45 fit_vcm=0 fit_rs=125 fit_ct=0 fit_h0=0 fit_h1c=0 fit_h1s=0 fit_phi0=0
Nosc  tankp tankn vtune vosc_fit
.model vosc_fit vco_phase fnom={fit_fnom} fa={fit_fa} va={fit_va} k1={fit_k1} k2={fit_k2}
+ k3={fit_k3} k4={fit_k4} k5={fit_k5} k6={fit_k6} amp={fit_amp} vcm={fit_vcm} rs={fit_rs}
+ ct={fit_ct} h0={fit_h0} h1c={fit_h1c} h1s={fit_h1s} phi0={fit_phi0}
* the VCO's mirror diode, 0.76 V at 100 uA
Rib   vdd ib_vco 7.6k

* the tank's loads as in the PLL: vco_buf into cml_div2 and the lane driver's input gates
Xbuf  vdd 0 tankp tankn bufp bufn en ib_buf vco_buf
Xdiv  vdd 0 bufp bufn d2p d2n en ib_div cml_div2
Cdrp  bufp 0 25f
Cdrn  bufn 0 25f
Xc2c  vdd 0 d2p d2n clk2g en ib_cvt cml2cmos
* the /8's first stage: 4.8 um of gate on clk2g
Cd8   clk2g 0 5f

* sub-sampling path
Xrbuf vdd 0 refin en clk2g ref refb pulse refd ref_buf
* refd into the pfd and the clk_log /4
Crefd refd 0 8f
Xsspd vdd 0 tankp tankn ref refb pulse gear en icp ib_ss sspd
Xlf   vdd 0 icp vtune iso preset psel0 psel1 gear vref loop_filter

* the helper's pump on the pump node, its current off (fll_en low) and the pfd idle
Xfll  vdd 0 lows lows fll_en icp act act_clr ib_fll fll_pump
Cact  act 0 3f

* the window comparators on vtune; their reference is the filter's vref
Xwin  vdd 0 vtune vptat tsel en lo hi ib_cmp vref win_comp
Clo   lo 0 3f
Chi   hi 0 3f

.ic v(vtune)={vstart} v(xlf.xc1)={vstart}
.option method=trap reltol=1e-3
.save v(refin) v(ref) v(tankp) v(tankn) v(vtune) v(xlf.xc1) v(pulse) v(xsspd.hp) v(xsspd.hn) v(nosc#dphi)
+ v(iso) v(gear) v(en)
.tran 1p {tstop} 0 {tmax}
.end
