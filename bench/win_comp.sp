win_comp bench: thresholds and hysteresis on vtune (tsel = 0) and vptat (tsel = 1)
* vtune and vptat are ramped 0.1 -> 1.1 -> 0.1 V in 40 us each way (25 mV/us: the comparator's
* 30 ns of delay moves an edge by under 1 mV) through 10 kohm (the
* source's impedance; vtune's real source is the loop filter, vptat's the bias's rppd tap).
* ib: the real bias block, on its own supply so that i_vdd_ua is the block's own current.
* lo and hi each drive a kit flip-flop's D (clock held low). tsel, en from kit buffers.
.include ../netlist/bias.sp
.include ../netlist/win_comp.sp

Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vpd pd 0 0
Xbias vdb 0 pd vptat_b ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib bias
XLvco ib_vco ib_vco vdb vdb sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLcvt ib_cvt ib_cvt 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLss  ib_ss  ib_ss  0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll ib_fll ib_fll 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* time plan: 1..81 us tsel = 0, vtune ramp; 86 us tsel = 1; 87..167 us vptat ramp; 169 us en = 0
Vvt vt_s 0 PWL(0 0.1 1u 0.1 41u 1.1 81u 0.1 82u 0.6)
Vvp vp_s 0 PWL(0 0.6 82u 0.6 83u 0.1 87u 0.1 127u 1.1 167u 0.1 168u 0.6)
Rvt vt_s vtune 10k
Rvp vp_s vptat 10k
Vts ts_s 0 PWL(0 0 86u 0 86.001u {vdd})
Ven en_s 0 PWL(0 {vdd} 169u {vdd} 169.001u 0)
Xb1 tsel ts_s vdd 0 sg13g2_buf_1
Xb2 en   en_s vdd 0 sg13g2_buf_1
Xwin vdd 0 vtune vptat tsel en lo hi ib win_comp
Vck ck 0 0
Xf1 q1 qn1 ck lo vdd vdd 0 sg13g2_dfrbp_1
Xf2 q2 qn2 ck hi vdd vdd 0 sg13g2_dfrbp_1

.option method=trap
.tran 1n 172u 0 10n

* tsel = 0, vtune up then down
.meas tran lo_rise_v find v(vtune) when v(lo)='vdd/2' fall=1
.meas tran hi_rise_v find v(vtune) when v(hi)='vdd/2' rise=1
.meas tran hi_fall_v find v(vtune) when v(hi)='vdd/2' fall=1
.meas tran lo_fall_v find v(vtune) when v(lo)='vdd/2' rise=1
.meas tran lo_hyst_mv param='(lo_rise_v-lo_fall_v)*1e3'
.meas tran hi_hyst_mv param='(hi_rise_v-hi_fall_v)*1e3'
* tsel = 1, vptat down then up then down (td past the tsel edge)
.meas tran cold_fall_v find v(vptat) when v(lo)='vdd/2' rise=1 td=86.1u
.meas tran cold_rise_v find v(vptat) when v(lo)='vdd/2' fall=1 td=86.1u
.meas tran hot_rise_v  find v(vptat) when v(hi)='vdd/2' rise=1 td=86.1u
.meas tran hot_fall_v  find v(vptat) when v(hi)='vdd/2' fall=1 td=86.1u
.meas tran cold_hyst_mv param='(cold_rise_v-cold_fall_v)*1e3'
.meas tran hot_hyst_mv  param='(hot_rise_v-hot_fall_v)*1e3'
* supply current: static, both outputs low (vtune 0.6 V), then with en = 0
.meas tran i_vdd_ua avg par('-i(Vdd)*1e6') from=0.2u to=0.9u
.meas tran i_off_ua avg par('-i(Vdd)*1e6') from=171u to=172u
.meas tran lo_off_v find v(lo) at=172u
.meas tran hi_off_v find v(hi) at=172u
.end
