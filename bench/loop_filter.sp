loop_filter bench: preset to each tap, a pump pulse train, standby leakage
* Logic inputs come from kit buffers (sg13g2_buf_1) as the logic would drive them, fed by PWL
* sources with 100 ps edges. The pump is a bench current source (stands for sspd + fll_pump):
* 10 uA pulses of 1 ns every 4 ns (the sspd's pulse at 250 MHz), 24 of them.
* vtune's load: 0.2 pF of varactor wells (estimate for the vco, not yet drawn) and the
* win_comp input gate (a few fF). Cases of the leakage run in three more copies of the filter
* with vtune held by a source at 0.25, 0.60 and 0.95 V, iso = 1, preset = 0, and 1 nA of
* pump leakage pulled out of the floating pump node. gear is low throughout (bench/blocks_filter.sp
* measures R with the gear).
* vref: a win_comp on the real bias, each on a supply of its own (i(Vdd) stays the filter's); its
* vtune input from a source at 0.6 V. Its two threshold nodes (V_hi's, which is vref's source,
* and V_lo's) are read with preset off, at each tap and off again: the comparators' own offsets
* do not see preset, so a shift of these nodes is a shift of the thresholds.
.include ../netlist/bias.sp
.include ../netlist/win_comp.sp
.include ../netlist/loop_filter.sp

Vdd vdd 0 {vdd}
* time plan: 20 ns preset, psel 01 (mid) from vtune = 0; 1020 ns psel 10 (high); 1620 ns psel 00
* (low); 2220 ns psel 11 (mid); 2820 ns preset off, iso 0; pump train 2900..2996 ns; end 3600 ns.
* The band search changes the tap from the mid tap (the class's step) and waits 0.5 us.
Vpre  pre_s  0 PWL(0 0 20n 0 20.1n {vdd} 2820n {vdd} 2820.1n 0)
Vps0  ps0_s  0 PWL(0 0 20n 0 20.1n {vdd} 1020n {vdd} 1020.1n 0 2220n 0 2220.1n {vdd})
Vps1  ps1_s  0 PWL(0 0 1020n 0 1020.1n {vdd} 1620n {vdd} 1620.1n 0 2220n 0 2220.1n {vdd})
Viso  iso_s  0 PWL(0 {vdd} 2840n {vdd} 2840.1n 0)
Xb1 preset pre_s vdd 0 sg13g2_buf_1
Xb2 psel0  ps0_s vdd 0 sg13g2_buf_1
Xb3 psel1  ps1_s vdd 0 sg13g2_buf_1
Xb4 iso    iso_s vdd 0 sg13g2_buf_1
Ipump 0 in PULSE(0 10u 2900n 50p 50p 0.95n 4n 24)

Vdw vdw 0 {vdd}
Vdb vdb 0 {vdd}
Vpd pd 0 0
Xbias vdb 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
XLvco ib_vco ib_vco vdb vdb sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLcvt ib_cvt ib_cvt 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLss  ib_ss  ib_ss  0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll ib_fll ib_fll 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Vwt wvt 0 0.6
Xwin vdw 0 wvt vptat 0 vdw wlo whi ib_cmp vref win_comp
* vref's wire to the filter: 300 um
Cvw vref 0 30f
Xlf vdd 0 in vtune iso preset psel0 psel1 0 vref loop_filter
Cvar vtune 0 0.2p
.ic v(vtune)=0 v(xlf.xc1)=0
* settling marks: the live tap less and plus 5 mV (sources into open nodes, no load on the tap)
Vm5 tap_m5 xlf.tap -5m
Vp5 tap_p5 xlf.tap 5m

* leakage copies: standby (iso = 1, preset = 0), vtune held by Vlk*; own supply, so that
* i(Vdd) is the filter under test alone
Vdl vdl 0 {vdd}
Xlk1 vdl 0 in1 vt1 vdl 0 0 0 0 vref loop_filter
Xlk2 vdl 0 in2 vt2 vdl 0 0 0 0 vref loop_filter
Xlk3 vdl 0 in3 vt3 vdl 0 0 0 0 vref loop_filter
Ilk1 in1 0 1n
Ilk2 in2 0 1n
Ilk3 in3 0 1n
Vlk1 vt1 0 0.25
Vlk2 vt2 0 0.60
Vlk3 vt3 0 0.95

.option method=trap
.tran 0.1n 3600n

* preset: settling from 0 V to the mid tap, then from mid to high and high to low, within 5 mV
.meas tran tap_mid_v find v(vtune) at=1010n
.meas tran tap_hi_v  find v(vtune) at=1610n
.meas tran tap_lo_v  find v(vtune) at=2210n
.meas tran tap_mid11_v find v(vtune) at=2810n
.meas tran t_mid_done when v(vtune)=v(tap_m5) cross=1 td=25n
.meas tran t_settle_ns param='(t_mid_done-20n)*1e9'
.meas tran t_hi_done when v(vtune)=v(tap_m5) cross=1 td=1025n
.meas tran t_settle_hi_ns param='(t_hi_done-1020n)*1e9'
.meas tran t_lo_done when v(vtune)=v(tap_p5) cross=1 td=1625n
.meas tran t_settle_lo_ns param='(t_lo_done-1620n)*1e9'
* supply: ladder (low tap, its largest current) with the keeper, then the keeper alone (preset = 0)
.meas tran i_ladder_ua avg par('-i(Vdd)*1e6') from=2100n to=2200n
.meas tran i_off_ua avg par('-i(Vdd)*1e6') from=3400n to=3600n
* pump train: step on vtune and the ripple of one reference cycle in the middle of the train
.meas tran vt_before find v(vtune) at=2895n
.meas tran vt_after  find v(vtune) at=3550n
.meas tran vt_step_mv param='(vt_after-vt_before)*1e3'
.meas tran vt_pp pp v(vtune) from=2948n to=2952n
.meas tran ripple_mv param='vt_pp*1e3'
* the iso switch's drop at the pump's peak (pump headroom)
.meas tran iso_drop_mv max par('(v(in)-v(vtune))*1e3') from=2948n to=2952n
* standby leakage into C1 + C2 (vtune held), nA; the largest of the three
.meas tran leak_lo_na  avg par('i(Vlk1)*1e9') from=3400n to=3600n
.meas tran leak_mid_na avg par('i(Vlk2)*1e9') from=3400n to=3600n
.meas tran leak_hi_na  avg par('i(Vlk3)*1e9') from=3400n to=3600n
.meas tran iso_leak_na param='max(max(abs(leak_lo_na),abs(leak_mid_na)),abs(leak_hi_na))'
* win_comp's threshold nodes: preset off (15 ns), at the mid, high and low taps, off again
.meas tran vhi_node_v find v(ib_cmp) at=15n
.meas tran vlo_node_v find v(xwin.rl) at=15n
.meas tran vhi_at_mid find v(ib_cmp) at=1010n
.meas tran vhi_at_hi find v(ib_cmp) at=1610n
.meas tran vhi_at_lo find v(ib_cmp) at=2210n
.meas tran vhi_at_off find v(ib_cmp) at=3550n
.meas tran vlo_at_mid find v(xwin.rl) at=1010n
.meas tran vlo_at_hi find v(xwin.rl) at=1610n
.meas tran vlo_at_lo find v(xwin.rl) at=2210n
.meas tran vlo_at_off find v(xwin.rl) at=3550n
.meas tran vhi_preset_mv param='1e3*max(max(abs(vhi_at_hi-vhi_node_v),abs(vhi_at_lo-vhi_node_v)),max(abs(vhi_at_mid-vhi_node_v),abs(vhi_at_off-vhi_node_v)))'
.meas tran vlo_preset_mv param='1e3*max(max(abs(vlo_at_hi-vlo_node_v),abs(vlo_at_lo-vlo_node_v)),max(abs(vlo_at_mid-vlo_node_v),abs(vlo_at_off-vlo_node_v)))'
* the largest swing of V_hi's node while preset switches (kicks through the amplifier's gate)
.meas tran vhi_kick pp v(ib_cmp) from=15n to=3600n
.meas tran vhi_kick_mv param='vhi_kick*1e3'
* the taps as ratios of vref, which follows V_hi
.meas tran tap_hi_ratio param='tap_hi_v/vhi_node_v'
.meas tran tap_lo_ratio param='tap_lo_v/vhi_node_v'
.meas tran tap_mid_ratio param='tap_mid_v/vhi_node_v'
.end
