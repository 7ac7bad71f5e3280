* Bias bench: start-up, outputs, power-down
.include ../netlist/bias.sp
.option method=trap

* supply ramp from 0.1 us; pd high 3..4 us, from a kit buffer
Vsup vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
Vpdin pdin 0 pwl(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0)
Xpdbuf pd pdin vdd 0 sg13g2_buf_1

Xdut vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias

* loads: ammeter, 300 um of wire, the consumer's diode
Vm_vco lvco ib_vco 0
XLvco lvco lvco vdd vdd sg13_lv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Cw_vco ib_vco 0 50f
Vm_buf ib_buf lbuf 0
XLbuf lbuf lbuf 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_buf ib_buf 0 50f
Vm_div ib_div ldiv 0
XLdiv ldiv ldiv 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_div ib_div 0 50f
Vm_cvt ib_cvt lcvt 0
XLcvt lcvt lcvt 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_cvt ib_cvt 0 50f
Vm_drv ib_drv ldrv 0
XLdrv ldrv ldrv 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_drv ib_drv 0 50f
Vm_ss ib_ss lss 0
XLss lss lss 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_ss ib_ss 0 50f
Vm_fll ib_fll lfll 0
XLfll lfll lfll 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_fll ib_fll 0 50f
Vm_cmp ib_cmp lcmp 0
XLcmp lcmp lcmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_cmp ib_cmp 0 50f
* comparator gate and wire on vptat
Cvptat vptat 0 10f

.tran 2n 6u 0 5n

* running, after the second start
.meas tran i_vco_ua avg par('i(vm_vco)*1e6') from=5.5u to=5.9u
.meas tran i_buf_ua avg par('i(vm_buf)*1e6') from=5.5u to=5.9u
.meas tran i_div_ua avg par('i(vm_div)*1e6') from=5.5u to=5.9u
.meas tran i_cvt_ua avg par('i(vm_cvt)*1e6') from=5.5u to=5.9u
.meas tran i_drv_ua avg par('i(vm_drv)*1e6') from=5.5u to=5.9u
.meas tran i_ss_ua avg par('i(vm_ss)*1e6') from=5.5u to=5.9u
.meas tran i_fll_ua avg par('i(vm_fll)*1e6') from=5.5u to=5.9u
.meas tran i_cmp_ua avg par('i(vm_cmp)*1e6') from=5.5u to=5.9u
.meas tran vptat_v avg v(vptat) from=5.5u to=5.9u
.meas tran i_vdd_ua avg par('-i(vsup)*1e6') from=5.5u to=5.9u
.meas tran p_uw param='i_vdd_ua*vdd'
.meas tran i_own_ua param='i_vdd_ua-i_vco_ua-i_buf_ua-i_div_ua-i_cvt_ua-i_drv_ua-i_ss_ua-i_fll_ua-i_cmp_ua'
* after the first start, from the ramp alone
.meas tran i_vco_ramp_ua avg par('i(vm_vco)*1e6') from=2.5u to=2.9u
.meas tran vptat_ramp_v avg v(vptat) from=2.5u to=2.9u
* powered down
.meas tran i_vco_pd_ua avg par('i(vm_vco)*1e6') from=3.6u to=3.9u
.meas tran i_buf_pd_ua avg par('i(vm_buf)*1e6') from=3.6u to=3.9u
.meas tran i_vdd_pd_ua avg par('-i(vsup)*1e6') from=3.6u to=3.9u
.meas tran vptat_pd_v avg v(vptat) from=3.6u to=3.9u
* start-up overshoot into the VCO
.meas tran i_vco_peak_ua max par('i(vm_vco)*1e6') from=4u to=4.5u
* start-up times from the ramp and from pd falling; leg released when st < 0.1 V
.meas tran t_ramp_vco_s when i(vm_vco)=50u rise=1
.meas tran t_ramp_ptat_s when v(vptat)=0.3 rise=1
.meas tran t_ramp_rel_s when v(xdut.st)=0.1 fall=1 from=0.2u
.meas tran t_pd_vco_s when i(vm_vco)=50u rise=1 from=4u
.meas tran t_pd_ptat_s when v(vptat)=0.3 rise=1 from=4u
.meas tran t_pd_rel_s when v(xdut.st)=0.1 fall=1 from=4u
.meas tran tup_ramp_vco_ns param='(t_ramp_vco_s-0.1u)*1e9'
.meas tran tup_ramp_ptat_ns param='(t_ramp_ptat_s-0.1u)*1e9'
.meas tran trel_ramp_ns param='(t_ramp_rel_s-0.1u)*1e9'
.meas tran tup_pd_vco_ns param='(t_pd_vco_s-4u)*1e9'
.meas tran tup_pd_ptat_ns param='(t_pd_ptat_s-4u)*1e9'
.meas tran trel_pd_ns param='(t_pd_rel_s-4u)*1e9'
* start-up leg at rest
.meas tran st_run_mv avg par('v(xdut.st)*1e3') from=5.5u to=5.9u

.end
