cml_div2 bench: divide a VCO-like clock through the real vco_buf
* Drive: a differential sine at fin, 0 V common mode, 0.5 V peak a side, through 100 ohm a
* side into the real vco_buf, which also drives the real lane_driver on the lane load.
* Load: the real cml2cmos and the real tspc_div8 behind it.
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

* supplies: the divider on its own, so i(Vdd) is its current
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

XDUT vdd 0 bufp bufn d2p d2n en ib_div cml_div2
Xc2c vddl 0 d2p d2n clk2g en ib_cvt cml2cmos
Xdiv8 vddl 0 clk2g vddl fdiv tspc_div8
* fdiv: PFD pin, tspc_div4 and wire
Cfdiv fdiv 0 10f

.tran 2p 20n
.meas tran t_r1 when v(d2p)=v(d2n) rise=10
.meas tran t_r2 when v(d2p)=v(d2n) rise=30
.meas tran f_out_ghz param='20/(t_r2-t_r1)/1e9'
.meas tran f_ratio param='fin/(20/(t_r2-t_r1))'
.meas tran vd2_hi_v max v(d2p) from=12n to=20n
.meas tran vd2_lo_v min v(d2p) from=12n to=20n
.meas tran vd2_pk_v param='(vd2_hi_v-vd2_lo_v)/2'
.meas tran vd2_cm_v avg par('(v(d2p)+v(d2n))/2') from=12n to=20n
.meas tran vbuf_hi_v max v(bufp) from=12n to=20n
.meas tran vbuf_lo_v min v(bufp) from=12n to=20n
.meas tran vbuf_pk_v param='(vbuf_hi_v-vbuf_lo_v)/2'
.meas tran idiv_a avg i(Vdd) from=12n to=20n
.meas tran i_div_ma param='-idiv_a*1e3'
.end
