fll_pump leak at out, idle, with en high and low
* up and dn low (the pfd idle), out held at vout by a source that is the ammeter
* (i(Vout_*) > 0 into out); ib from the real bias block.
.include ../netlist/bias.sp
.include ../netlist/fll_pump.sp
.option method=trap
.param vout=0.6

Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 {vdd}

Xbias vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_a ib_b bias
XLvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLcvt ib_cvt ib_cvt 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLss  ib_ss ib_ss 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* en = 1 and en = 0
Xfa vdd 0 0 0 en out_a act_a 0 ib_a fll_pump
Vout_a out_a 0 {vout}
Xfb vdd 0 0 0 0 out_b act_b 0 ib_b fll_pump
Vout_b out_b 0 {vout}

.tran 0.1n 1n
.meas tran leak_en1_na find par('i(Vout_a)*1e9') at=1n
.meas tran leak_en0_na find par('i(Vout_b)*1e9') at=1n
.end
