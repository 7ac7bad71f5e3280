win_comp bench: thresholds and hysteresis on vtune (tsel = 0) and vptat (tsel = 1), the reference
* vtune and vptat are ramped 0.1 -> 1.1 -> 0.1 V in 40 us each way (25 mV/us: the comparator's
* 30 ns of delay moves an edge by under 1 mV) through 10 kohm (the
* source's impedance; vtune's real source is the loop filter, vptat's the bias's rppd tap).
* ib: the real bias block, on its own supply so that i_vdd_ua is the block's own current.
* lo and hi each drive a kit flip-flop's D (clock held low). tsel, en from kit buffers.
* After the transient, DC sweeps of vtune at the run's temperature and 10 C either side, at 1.14
* and 1.26 V (block and bias supplies together), give V_lo (lo on, vtune falling) and V_hi (hi on,
* vtune rising) against supply and temperature. Tolerances: v_lo_supply_mv, v_hi_supply_mv (the
* shift from 1.14 to 1.26 V) within +-5 mV; tc_lo_mv_per_c, tc_hi_mv_per_c (the slope over the
* 20 C about the run's temperature) within -1.4 .. -0.6 mV/C, about the varactors' threshold's
* -0.9 mV/C; the *_ok figures are 1 when inside.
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
* time plan: 0..1 us vtune at 0.6 V (supply current), 2..82 us tsel = 0, vtune ramp; 87 us
* tsel = 1; 88..168 us vptat ramp; 169 us tsel = 0; 170 us en = 0
Vvt vt_s 0 PWL(0 0.6 1u 0.6 2u 0.1 42u 1.1 82u 0.1 83u 0.6)
Vvp vp_s 0 PWL(0 0.6 83u 0.6 84u 0.1 88u 0.1 128u 1.1 168u 0.1 169u 0.6)
Rvt vt_s vtune 10k
Rvp vp_s vptat 10k
Vts ts_s 0 PWL(0 0 87u 0 87.001u {vdd} 169u {vdd} 169.001u 0)
Ven en_s 0 PWL(0 {vdd} 170u {vdd} 170.001u 0)
Xb1 tsel ts_s vdd 0 sg13g2_buf_1
Xb2 en   en_s vdd 0 sg13g2_buf_1
Xwin vdd 0 vtune vptat tsel en lo hi ib vref win_comp
* vref's load: the filter amplifier's input gate and 100 um of wire
Cvr vref 0 30f
Vck ck 0 0
Xf1 q1 qn1 ck lo vdd vdd 0 sg13g2_dfrbp_1
Xf2 q2 qn2 ck hi vdd vdd 0 sg13g2_dfrbp_1

.option method=trap
.tran 1n 173u 0 10n

* tsel = 0, vtune up then down
* tsel = 1, vptat down then up then down (td past the tsel edge)
* the reference: vref (V_hi's node) and V_lo's node, vtune at 0.6 V
* supply current: static at vtune 0.6 V, then with en = 0 (and tsel = 0)

.control
run
let vhalf = v(vdd)[0]/2
let vddua = -i(Vdd)*1e6
* tsel = 0, vtune up then down
meas tran lo_rise_v find v(vtune) when v(lo)=$&vhalf fall=1 td=2u
meas tran hi_rise_v find v(vtune) when v(hi)=$&vhalf rise=1 td=2u
meas tran hi_fall_v find v(vtune) when v(hi)=$&vhalf fall=1 td=2u
meas tran lo_fall_v find v(vtune) when v(lo)=$&vhalf rise=1 td=42u
let lo_hyst_mv = (lo_rise_v-lo_fall_v)*1e3
echo lo_hyst_mv = $&lo_hyst_mv
let hi_hyst_mv = (hi_rise_v-hi_fall_v)*1e3
echo hi_hyst_mv = $&hi_hyst_mv
* tsel = 1, vptat down then up then down (td past the tsel edge)
meas tran cold_fall_v find v(vptat) when v(lo)=$&vhalf rise=1 td=87.1u
meas tran cold_rise_v find v(vptat) when v(lo)=$&vhalf fall=1 td=87.1u
meas tran hot_rise_v  find v(vptat) when v(hi)=$&vhalf rise=1 td=87.1u
meas tran hot_fall_v  find v(vptat) when v(hi)=$&vhalf fall=1 td=87.1u
let cold_hyst_mv = (cold_rise_v-cold_fall_v)*1e3
echo cold_hyst_mv = $&cold_hyst_mv
let hot_hyst_mv = (hot_rise_v-hot_fall_v)*1e3
echo hot_hyst_mv = $&hot_hyst_mv
* the reference: vref (V_hi's node) and V_lo's node, vtune at 0.6 V
meas tran vref_v find v(vref) at=0.9u
meas tran vlo_node_v find v(xwin.rl) at=0.9u
* supply current: static at vtune 0.6 V, then with en = 0 (and tsel = 0)
meas tran i_vdd_ua avg vddua from=0.2u to=0.9u
meas tran i_off_ua avg vddua from=172u to=173u
meas tran lo_off_v find v(lo) at=173u
meas tran hi_off_v find v(hi) at=173u
* the DC points: vtune from a source alone (tsel = 0, en = 1 as at the transient's start)
alter Vvp pwl = [ 0 0.6 1 0.6 ]
alter Vts pwl = [ 0 0 1 0 ]
alter Ven pwl = [ 0 1.2 1 1.2 ]
let tcen = $temp
let tmv = tcen - 10
let tpv = tcen + 10
set tm = "$&tmv"
set tp = "$&tpv"
set tc = "$&tcen"
alter Vdd dc = 1.14
alter Vdb dc = 1.14
alter Ven pwl = [ 0 1.14 1 1.14 ]
set temp = $tm
dc Vvt 1.1 0.1 -1m
meas dc vl_p0 find v(vtune) when v(lo)=0.57 rise=1
set vl0 = "$&vl_p0"
dc Vvt 0.1 1.1 1m
meas dc vh_p0 find v(vtune) when v(hi)=0.57 rise=1
set vh0 = "$&vh_p0"
set temp = $tc
dc Vvt 1.1 0.1 -1m
meas dc vl_p1 find v(vtune) when v(lo)=0.57 rise=1
set vl1 = "$&vl_p1"
dc Vvt 0.1 1.1 1m
meas dc vh_p1 find v(vtune) when v(hi)=0.57 rise=1
set vh1 = "$&vh_p1"
set temp = $tp
dc Vvt 1.1 0.1 -1m
meas dc vl_p2 find v(vtune) when v(lo)=0.57 rise=1
set vl2 = "$&vl_p2"
dc Vvt 0.1 1.1 1m
meas dc vh_p2 find v(vtune) when v(hi)=0.57 rise=1
set vh2 = "$&vh_p2"
alter Vdd dc = 1.26
alter Vdb dc = 1.26
alter Ven pwl = [ 0 1.26 1 1.26 ]
set temp = $tm
dc Vvt 1.1 0.1 -1m
meas dc vl_p3 find v(vtune) when v(lo)=0.57 rise=1
set vl3 = "$&vl_p3"
dc Vvt 0.1 1.1 1m
meas dc vh_p3 find v(vtune) when v(hi)=0.57 rise=1
set vh3 = "$&vh_p3"
set temp = $tc
dc Vvt 1.1 0.1 -1m
meas dc vl_p4 find v(vtune) when v(lo)=0.57 rise=1
set vl4 = "$&vl_p4"
dc Vvt 0.1 1.1 1m
meas dc vh_p4 find v(vtune) when v(hi)=0.57 rise=1
set vh4 = "$&vh_p4"
set temp = $tp
dc Vvt 1.1 0.1 -1m
meas dc vl_p5 find v(vtune) when v(lo)=0.57 rise=1
set vl5 = "$&vl_p5"
dc Vvt 0.1 1.1 1m
meas dc vh_p5 find v(vtune) when v(hi)=0.57 rise=1
set vh5 = "$&vh_p5"
* points 0..2: 1.14 V at T-10, T, T+10 C; points 3..5: 1.26 V
let v_lo_114_v = $vl1
let v_lo_126_v = $vl4
let v_hi_114_v = $vh1
let v_hi_126_v = $vh4
let v_lo_supply_mv = ($vl4 - $vl1)*1e3
let v_hi_supply_mv = ($vh4 - $vh1)*1e3
let tc_lo_mv_per_c = ($vl2 + $vl5 - $vl0 - $vl3)*1e3/40
let tc_hi_mv_per_c = ($vh2 + $vh5 - $vh0 - $vh3)*1e3/40
let supply_ok = abs(v_lo_supply_mv) le 5 and abs(v_hi_supply_mv) le 5
let tc_ok = tc_lo_mv_per_c ge -1.4 and tc_lo_mv_per_c le -0.6 and tc_hi_mv_per_c ge -1.4 and tc_hi_mv_per_c le -0.6
echo v_lo_114_v = $&v_lo_114_v
echo v_lo_126_v = $&v_lo_126_v
echo v_hi_114_v = $&v_hi_114_v
echo v_hi_126_v = $&v_hi_126_v
echo v_lo_supply_mv = $&v_lo_supply_mv
echo v_hi_supply_mv = $&v_hi_supply_mv
echo tc_lo_mv_per_c = $&tc_lo_mv_per_c
echo tc_hi_mv_per_c = $&tc_hi_mv_per_c
echo supply_ok = $&supply_ok
echo tc_ok = $&tc_ok
.endc
.end
