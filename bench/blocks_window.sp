* Window comparator thresholds, hysteresis, vptat and the reference
* DC sweeps, so that each threshold is found wherever the corner and temperature put it: vtune
* (tsel low) from 1.1 V down to 0.1 V (hi releases, then lo turns on) and back up (lo releases,
* then hi turns on); then the same on the vptat input with tsel high. Each input through 10 kohm.
.include ../netlist/bias.sp
.include ../netlist/win_comp.sp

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

Vvt vt_s 0 0.6
Vvp vp_s 0 0.6
Rvt vt_s vtune 10k
Rvp vp_s vptr 10k
Vts tsel 0 0
Xwin vdd 0 vtune vptr tsel vdd lo hi ib_cmp vref win_comp
* vref's load: the filter amplifier's gate and its wire
Cvr vref 0 30f
* lo and hi each on a kit flip-flop's D, clock held low
Vck ck 0 0
Xf1 q1 ck lo vdd vdd 0 sg13g2_dfrbpq_1
Xf2 q2 ck hi vdd vdd 0 sg13g2_dfrbpq_1

* the bias's own vptat, read on a second comparator's input
Xwv vdd 0 vtune vptat vdd vdd lov hiv ib_ss vrefv win_comp
Cwv lov 0 3f
Cwh hiv 0 3f

.control
op
let vptat_v = v(vptat)
let vref_v = v(vref)
echo vptat_v = $&vptat_v
echo vref_v = $&vref_v
let vh = v(vdd)/2
let vsup = v(vdd)
set vh = "$&vh"
set vsup = "$&vsup"
dc Vvt 1.1 0.1 -0.5m
meas dc hi_off_v find v(vtune) when v(hi)=$vh fall=1
set hi_off_v = "$&hi_off_v"
meas dc lo_on_v find v(vtune) when v(lo)=$vh rise=1
set lo_on_v = "$&lo_on_v"
dc Vvt 0.1 1.1 0.5m
meas dc lo_off_v find v(vtune) when v(lo)=$vh fall=1
set lo_off_v = "$&lo_off_v"
meas dc hi_on_v find v(vtune) when v(hi)=$vh rise=1
set hi_on_v = "$&hi_on_v"
alter Vts dc = $vsup
alter Vvt dc = 0.6
dc Vvp 1.1 0.1 -0.5m
meas dc hot_off_v find v(vptr) when v(hi)=$vh fall=1
set hot_off_v = "$&hot_off_v"
meas dc cold_on_v find v(vptr) when v(lo)=$vh rise=1
set cold_on_v = "$&cold_on_v"
dc Vvp 0.1 1.1 0.5m
meas dc cold_off_v find v(vptr) when v(lo)=$vh fall=1
set cold_off_v = "$&cold_off_v"
meas dc hot_on_v find v(vptr) when v(hi)=$vh rise=1
set hot_on_v = "$&hot_on_v"
let lo_hyst_mv = ($lo_off_v - $lo_on_v)*1e3
let hi_hyst_mv = ($hi_on_v - $hi_off_v)*1e3
let cold_hyst_mv = ($cold_off_v - $cold_on_v)*1e3
let hot_hyst_mv = ($hot_on_v - $hot_off_v)*1e3
echo lo_hyst_mv = $&lo_hyst_mv
echo hi_hyst_mv = $&hi_hyst_mv
echo cold_hyst_mv = $&cold_hyst_mv
echo hot_hyst_mv = $&hot_hyst_mv
.endc
.end
