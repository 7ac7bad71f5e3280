* loop_filter: R, C1, C2, R with gear, taps and standby leakage
* Five copies of the filter on one supply, their logic inputs at the rails. Za, Zg: pump side
* joined (iso = 0), a 1 A AC current into in, vtune set to mid window at DC through 1 Gohm;
* Zg with gear = 1. The admittance Y at vtune gives C2 at 100 MHz (Im Y = wC2, the C1 branch
* there a short) and R and C1 at 100 kHz (1/(Y - jwC2) = R + 1/(jwC1)). Tl, Tm, Th: preset = 1 at psel 00, 01, 10, vtune unloaded.
* Lk1..Lk3: standby (iso = 1, preset = 0) with vtune's real load, the VCO in standby (en = 0, on its
* coil, 102 uA drawn from its bias diode with 200 kohm beside), vtune held at 0.25 / 0.6 / 0.95 V by Vlk1..3;
* leak_025_a, leak_060_a, leak_095_a are the currents each source feeds vtune (positive: the node
* would fall without it), leak_a the one at 0.6 V. The varactors' gates sit on the tank at 0 V
* and their wells on vtune: their gate current is most of the node's leakage when hot.
* vref: a win_comp on the real bias (its vtune input at 0.6 V), on a supply of its own; every copy's
* vref pin on it. vref_v is its level, the window's V_hi node.
.include ../netlist/bias.sp
.include ../netlist/win_comp.sp
.include ../netlist/loop_filter.sp
.include ../netlist/coil.sp
.include ../netlist/vco.sp

.param vmid=0.6
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vdw vdw 0 {vdd}
Vpd pd 0 0
Xbias vdw 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
XLvco ib_vco ib_vco vdw vdw sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLcvt ib_cvt ib_cvt 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLss  ib_ss  ib_ss  0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll ib_fll ib_fll 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Vwt wvt 0 0.6
Xwin vdw 0 wvt vptat 0 vdw wlo whi ib_cmp vref win_comp

Iza 0 ina DC 0 AC 1
Rza vta vm 1G
Izg 0 ing DC 0 AC 1
Rzg vtg vm 1G
Vm vm 0 {vmid}
Xza vdd 0 ina vta 0 0 0 0 0 vref loop_filter
Xzg vdd 0 ing vtg 0 0 0 0 hi vref loop_filter

Xtl vdd 0 intl vtl hi hi 0 0 0 vref loop_filter
Xtm vdd 0 intm vtm hi hi hi 0 0 vref loop_filter
Xth vdd 0 inth vth hi hi 0 hi 0 vref loop_filter

Vlk1 vtk1 0 0.25
Xlk1 vdd 0 ink1 vtk1 hi 0 0 0 0 vref loop_filter
Xlc1 tp1 tn1 0 coil
Xlv1 vdd 0 tp1 tn1 vtk1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib1 vco
Ilb1 ib1 0 102u
Rlb1 ib1 0 200k
Vlk2 vtk2 0 0.6
Xlk2 vdd 0 ink2 vtk2 hi 0 0 0 0 vref loop_filter
Xlc2 tp2 tn2 0 coil
Xlv2 vdd 0 tp2 tn2 vtk2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib2 vco
Ilb2 ib2 0 102u
Rlb2 ib2 0 200k
Vlk3 vtk3 0 0.95
Xlk3 vdd 0 ink3 vtk3 hi 0 0 0 0 vref loop_filter
Xlc3 tp3 tn3 0 coil
Xlv3 vdd 0 tp3 tn3 vtk3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib3 vco
Ilb3 ib3 0 102u
Rlb3 ib3 0 200k

.control
op
let tap_low_v = v(vtl)
let tap_mid_v = v(vtm)
let tap_high_v = v(vth)
let leak_025_a = -i(vlk1)
let leak_060_a = -i(vlk2)
let leak_095_a = -i(vlk3)
let leak_a = leak_060_a
let vtune_dc_v = v(vta)
let vref_v = v(vref)
echo tap_low_v = $&tap_low_v
echo tap_mid_v = $&tap_mid_v
echo tap_high_v = $&tap_high_v
echo leak_a = $&leak_a
echo leak_025_a = $&leak_025_a
echo leak_060_a = $&leak_060_a
echo leak_095_a = $&leak_095_a
echo vtune_dc_v = $&vtune_dc_v
echo vref_v = $&vref_v
ac lin 1 100e3 100e3
let zar_lo = real(v(vta))
let zai_lo = imag(v(vta))
let zgr_lo = real(v(vtg))
let zgi_lo = imag(v(vtg))
echo zar_lo = $&zar_lo
echo zai_lo = $&zai_lo
echo zgr_lo = $&zgr_lo
echo zgi_lo = $&zgi_lo
ac lin 1 100e6 100e6
let zar_hi = real(v(vta))
let zai_hi = imag(v(vta))
let zgr_hi = real(v(vtg))
let zgi_hi = imag(v(vtg))
echo zar_hi = $&zar_hi
echo zai_hi = $&zai_hi
echo zgr_hi = $&zgr_hi
echo zgi_hi = $&zgi_hi
.endc
.end
