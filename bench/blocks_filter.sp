* loop_filter: R, C1, C2, R with gear, taps and standby leakage
* Five copies of the filter on one supply, their logic inputs at the rails. Za, Zg: pump side
* joined (iso = 0), a 1 A AC current into in, vtune set to mid window at DC through 1 Gohm;
* Zg with gear = 1. The admittance Y at vtune gives C2 at 100 MHz (Im Y = wC2, the C1 branch
* there a short) and R and C1 at 100 kHz (1/(Y - jwC2) = R + 1/(jwC1)). Tl, Tm, Th: preset = 1 at psel 00, 01, 10, vtune unloaded. Lk: standby (iso = 1,
* preset = 0), vtune held at vlk by Vlk; leak_a is the current drawn off vtune.
.include ../netlist/loop_filter.sp

.param vmid=0.6 vlk=0.6
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

Iza 0 ina DC 0 AC 1
Rza vta vm 1G
Izg 0 ing DC 0 AC 1
Rzg vtg vm 1G
Vm vm 0 {vmid}
Xza vdd 0 ina vta 0 0 0 0 0 loop_filter
Xzg vdd 0 ing vtg 0 0 0 0 hi loop_filter

Xtl vdd 0 intl vtl hi hi 0 0 0 loop_filter
Xtm vdd 0 intm vtm hi hi hi 0 0 loop_filter
Xth vdd 0 inth vth hi hi 0 hi 0 loop_filter

Vlk vtk 0 {vlk}
Xlk vdd 0 ink vtk hi 0 0 0 0 loop_filter

.control
op
let tap_low_v = v(vtl)
let tap_mid_v = v(vtm)
let tap_high_v = v(vth)
let leak_a = -i(vlk)
let vtune_dc_v = v(vta)
echo tap_low_v = $&tap_low_v
echo tap_mid_v = $&tap_mid_v
echo tap_high_v = $&tap_high_v
echo leak_a = $&leak_a
echo vtune_dc_v = $&vtune_dc_v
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
