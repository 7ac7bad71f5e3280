* Window comparator thresholds, hysteresis and vptat
.include ../netlist/bias.sp
.include ../netlist/win_comp.sp
.option method=trap

* nominal thresholds, scaled with vdd like the ladder; ramps span +-dv about each
.param vlo={0.25*vdd/1.2} vhi={0.95*vdd/1.2} tco={0.53*vdd/1.2} tho={0.70*vdd/1.2} dv=0.03

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias and its unused outputs
Xbias vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
XLvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLcvt ib_cvt ib_cvt 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLfll ib_fll ib_fll 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ramps at 25 mV/us through each threshold and back, fast between: vtune 0..12.6 us with
* tsel low, vptat 13.4..25.8 us with tsel high; dv of 30 mV clears the largest hysteresis
* and offset (17 mV) by 13 mV
Vvt vt_s 0 PWL(0 0.6 1u {vlo+dv} 3.4u {vlo-dv} 5.8u {vlo+dv} 6.8u {vhi-dv} 9.2u {vhi+dv}
+ 11.6u {vhi-dv} 12.6u 0.6)
Vvp vp_s 0 PWL(0 0.6 13.4u 0.6 14.4u {tco+dv} 16.8u {tco-dv} 19.2u {tco+dv} 20.2u {tho-dv}
+ 22.6u {tho+dv} 25u {tho-dv} 25.8u 0.6)
* each source through 10 kohm
Rvt vt_s vtune 10k
Rvp vp_s vptr 10k
* tsel from a kit buffer
Vts ts_s 0 PWL(0 0 12.9u 0 12.91u {vdd})
Xb1 tsel ts_s vdd 0 sg13g2_buf_1
Xwin vdd 0 vtune vptr tsel vdd lo hi ib_cmp win_comp
Vck ck 0 0
* lo and hi each on a kit flip-flop's D, clock held low
Xf1 q1 ck lo vdd vdd 0 sg13g2_dfrbpq_1
Xf2 q2 ck hi vdd vdd 0 sg13g2_dfrbpq_1

* the bias's own vptat, read on a second comparator's input
Xwv vdd 0 vtune vptat vdd vdd lov hiv ib_ss win_comp
Cwv lov 0 3f
Cwh hiv 0 3f

.tran 1n 26u 0 10n

.meas tran lo_on_v  find v(vtune) when v(lo)='vdd/2' rise=1
.meas tran lo_off_v find v(vtune) when v(lo)='vdd/2' fall=1
.meas tran hi_on_v  find v(vtune) when v(hi)='vdd/2' rise=1
.meas tran hi_off_v find v(vtune) when v(hi)='vdd/2' fall=1
.meas tran cold_on_v  find v(vptr) when v(lo)='vdd/2' rise=1 td=13u
.meas tran cold_off_v find v(vptr) when v(lo)='vdd/2' fall=1 td=13u
.meas tran hot_on_v   find v(vptr) when v(hi)='vdd/2' rise=1 td=13u
.meas tran hot_off_v  find v(vptr) when v(hi)='vdd/2' fall=1 td=13u
.meas tran vptat_v avg v(vptat) from=1u to=25.8u
.meas tran lo_hyst_mv param='(lo_off_v-lo_on_v)*1e3'
.meas tran hi_hyst_mv param='(hi_on_v-hi_off_v)*1e3'
.meas tran cold_hyst_mv param='(cold_off_v-cold_on_v)*1e3'
.meas tran hot_hyst_mv param='(hot_on_v-hot_off_v)*1e3'
.end
