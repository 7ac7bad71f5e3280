cml2cmos bench: convert the divided clock, fed by the real vco_buf and cml_div2
* Drive: a differential sine at fin, 0 V common mode, 0.5 V peak a side, through 100 ohm a
* side into the real vco_buf (which also drives the real lane_driver on the lane load), then
* the real cml_div2.
* Load: the real tspc_div8, its fdiv on 10 fF.
* Bias: the real bias block; its unused outputs into consumer-like diodes.
* --param fin=4.6e9 for the top of band search.
.include ../netlist/bias.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/lane_driver.sp
.include ../netlist/cml2cmos.sp
.include ../netlist/tspc_div8.sp
.option method=trap
.param fin=4e9

* supplies: the converter on its own, so i(Vdd) is its current
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Ven  en   0 {vdd}
Vpd  pd   0 0

* bias and its unused outputs
Xbias vddl 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
XLvco ib_vco ib_vco vddl vddl sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLss  ib_ss  ib_ss  0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll ib_fll ib_fll 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tank-like drive
Vsp sp 0 sin(0 0.5 {fin} 0 0 0)
Vsn sn 0 sin(0 0.5 {fin} 0 0 180)
Rsp sp tankp 100
Rsn sn tankn 100

Xbuf vddl 0 tankp tankn bufp bufn en ib_buf vco_buf
Xdrv vddl 0 bufp bufn lanep lanen en ib_drv lane_driver
* lane: pad, 50 ohm line of 50 ps a side, 0.3 pF a side and 100 ohm at the far end
Cpad_p lanep 0 0.2p
Cpad_n lanen 0 0.2p
Tl_p lanep 0 farp 0 z0=50 td=50p
Tl_n lanen 0 farn 0 z0=50 td=50p
Cfar_p farp 0 0.3p
Cfar_n farn 0 0.3p
Rfar farp farn 100

Xdiv vddl 0 bufp bufn d2p d2n en ib_div cml_div2
XDUT vdd 0 d2p d2n clk2g en ib_cvt cml2cmos
Xdiv8 vddl 0 clk2g vddl fdiv tspc_div8
* fdiv: PFD pin, tspc_div4 and wire
Cfdiv fdiv 0 10f

.tran 2p 20n
.param vhalf={vdd/2}
.meas tran tc_r1 when v(clk2g)=vhalf rise=10
.meas tran tc_f1 when v(clk2g)=vhalf fall=10
.meas tran tc_r2 when v(clk2g)=vhalf rise=30
.meas tran tc_f2 when v(clk2g)=vhalf fall=30
.meas tran f_out_ghz param='20/(tc_r2-tc_r1)/1e9'
.meas tran f_ratio param='fin/(20/(tc_r2-tc_r1))'
* high time from rising to falling edges, over 20 periods
.meas tran duty_pct param='100*((tc_f1+tc_f2)/2-(tc_r1+tc_r2)/2)*20/(tc_r2-tc_r1)+(tc_f1<tc_r1 ? 100 : 0)'
* fdiv: tspc_div8 counts the converter's edges
.meas tran tf_r1 when v(fdiv)=vhalf rise=2
.meas tran tf_r2 when v(fdiv)=vhalf rise=4
.meas tran f_fdiv_mhz param='2/(tf_r2-tf_r1)/1e6'
.meas tran fdiv_ratio param='fin/(2/(tf_r2-tf_r1))'
.meas tran vclk_hi_v max v(clk2g) from=12n to=20n
.meas tran vclk_lo_v min v(clk2g) from=12n to=20n
.meas tran vd2_hi_v max v(d2p) from=12n to=20n
.meas tran vd2_lo_v min v(d2p) from=12n to=20n
.meas tran vd2_pk_v param='(vd2_hi_v-vd2_lo_v)/2'
.meas tran icvt_a avg i(Vdd) from=12n to=20n
.meas tran i_cvt_ma param='-icvt_a*1e3'
.end
