* Reference spur: detector, pump and filter in lock around the fitted oscillator
.include ../netlist/bias.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/cml2cmos.sp
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp
.include ../netlist/loop_filter.sp

* vlock   vtune and C1's node at the start (the oscillator at 16 x fref there)
* tref    the reference's first rising edge
* isov    vdd opens the pump side (the alignment run), 0 closes the loop
* hold    1: the oscillator's control held at vlock (the kick path alone)
.param vlock=0.6 tref=2n isov=0 hold=0 tstop=40n tmax=5p fref=250e6

Vdd   vdd 0 {vdd}

* bias, pd low from a logic output
Vpd   pds 0 0
Rpd   pds pd 1k
Xbias vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
* the other consumers' input diodes
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll ib_fll ib_fll 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cvptat vptat 0 10f

* reference: CMOS edges of 60 ps from a 50 ohm source, low until tref
Vref  refsrc 0 pulse(0 {vdd} {tref-30p} 60p 60p {0.5/fref-60p} {1/fref})
Rref  refsrc refin 50

* logic outputs through 1 kohm: en high; gear, preset and the taps low
Vhigh highs 0 {vdd}
Vlow  lows 0 0
Ren   highs en 1k
Rgear lows gear 1k
Rpre  lows preset 1k
Rps0  lows psel0 1k
Rps1  lows psel1 1k
Viso  isos 0 {isov}
Riso  isos iso 1k

* oscillator: the fitted phase model, its control vtune or vlock held
.param fit_fnom=4e9 fit_fa=4e9 fit_va=0.6 fit_k1=0 fit_k2=0 fit_k3=0 fit_k4=0 fit_k5=0 fit_k6=0
.param fit_amp=0.45 fit_vcm=0 fit_rs=125 fit_ct=0 fit_h0=0 fit_h1c=0 fit_h1s=0 fit_phi0=0
Bctl  vctl 0 v = {hold} > 0.5 ? {vlock} : v(vtune)
Nosc  tankp tankn vctl vosc_fit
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
* the window's reference, V_hi's 0.73 V through 10 kohm (the taps are off)
Vvref vrefs 0 0.73
Rvref vrefs vref 10k

.ic v(vtune)={vlock} v(xlf.xc1)={vlock}
.option method=trap reltol=1e-3
.save v(refin) v(ref) v(tankp) v(tankn) v(vtune) v(xlf.xc1) v(pulse) v(xsspd.hp) v(xsspd.hn) v(nosc#dphi)
.tran 1p {tstop} 0 {tmax}
.end
