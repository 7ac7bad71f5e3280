loop_filter bench: preset to each tap, a pump pulse train, standby leakage
* Logic inputs come from kit buffers (sg13g2_buf_1) as the logic would drive them, fed by PWL
* sources with 100 ps edges. The pump is a bench current source (stands for sspd + fll_pump):
* 10 uA pulses of 1 ns every 4 ns (the sspd's pulse at 250 MHz), 24 of them.
* vtune's load: 0.2 pF of varactor wells (estimate for the vco, not yet drawn) and the
* win_comp input gate (a few fF). Cases of the leakage run in three more copies of the filter
* with vtune held by a source at 0.25, 0.60 and 0.95 V, iso = 1, preset = 0, and 1 nA of
* pump leakage pulled out of the floating pump node. gear is low throughout (bench/blocks_filter.sp
* measures R with the gear).
.include ../netlist/loop_filter.sp

Vdd vdd 0 {vdd}
* time plan: 20 ns preset, psel 10 (high) from vtune = 0; 620 ns psel 00 (low); 1220 ns psel 01
* (mid); 1820 ns psel 11 (mid); 2420 ns preset off, iso 0; pump train 2500..2596 ns; end 3200 ns.
Vpre  pre_s  0 PWL(0 0 20n 0 20.1n {vdd} 2420n {vdd} 2420.1n 0)
Vps0  ps0_s  0 PWL(0 0 1220n 0 1220.1n {vdd})
Vps1  ps1_s  0 PWL(0 {vdd} 620n {vdd} 620.1n 0 1820n 0 1820.1n {vdd})
Viso  iso_s  0 PWL(0 {vdd} 2440n {vdd} 2440.1n 0)
Xb1 preset pre_s vdd 0 sg13g2_buf_1
Xb2 psel0  ps0_s vdd 0 sg13g2_buf_1
Xb3 psel1  ps1_s vdd 0 sg13g2_buf_1
Xb4 iso    iso_s vdd 0 sg13g2_buf_1
Ipump 0 in PULSE(0 10u 2500n 50p 50p 0.95n 4n 24)

Xlf vdd 0 in vtune iso preset psel0 psel1 0 loop_filter
Cvar vtune 0 0.2p
.ic v(vtune)=0 v(xlf.xc1)=0
* settling marks: the live tap less and plus 5 mV (sources into open nodes, no load on the tap)
Vm5 tap_m5 xlf.tap -5m
Vp5 tap_p5 xlf.tap 5m

* leakage copies: standby (iso = 1, preset = 0), vtune held by Vlk*; own supply, so that
* i(Vdd) is the filter under test alone
Vdl vdl 0 {vdd}
Xlk1 vdl 0 in1 vt1 vdl 0 0 0 0 loop_filter
Xlk2 vdl 0 in2 vt2 vdl 0 0 0 0 loop_filter
Xlk3 vdl 0 in3 vt3 vdl 0 0 0 0 loop_filter
Ilk1 in1 0 1n
Ilk2 in2 0 1n
Ilk3 in3 0 1n
Vlk1 vt1 0 0.25
Vlk2 vt2 0 0.60
Vlk3 vt3 0 0.95

.option method=trap
.tran 0.1n 3200n

* preset: settling from 0 V to the high tap, within 5 mV
.meas tran tap_hi_v  find v(vtune) at=610n
.meas tran tap_lo_v  find v(vtune) at=1210n
.meas tran tap_mid_v find v(vtune) at=1810n
.meas tran tap_mid11_v find v(vtune) at=2410n
.meas tran t_hi_done when v(vtune)=v(tap_m5) cross=1 td=25n
.meas tran t_settle_ns param='(t_hi_done-20n)*1e9'
.meas tran t_lo_done when v(vtune)=v(tap_p5) cross=1 td=625n
.meas tran t_settle_lo_ns param='(t_lo_done-620n)*1e9'
* supply: ladder (mid tap) with the keeper, then the keeper alone (preset = 0)
.meas tran i_ladder_ua avg par('-i(Vdd)*1e6') from=1700n to=1800n
.meas tran i_off_ua avg par('-i(Vdd)*1e6') from=3000n to=3200n
* pump train: step on vtune and the ripple of one reference cycle in the middle of the train
.meas tran vt_before find v(vtune) at=2495n
.meas tran vt_after  find v(vtune) at=3150n
.meas tran vt_step_mv param='(vt_after-vt_before)*1e3'
.meas tran vt_pp pp v(vtune) from=2548n to=2552n
.meas tran ripple_mv param='vt_pp*1e3'
* the iso switch's drop at the pump's peak (pump headroom)
.meas tran iso_drop_mv max par('(v(in)-v(vtune))*1e3') from=2548n to=2552n
* standby leakage into C1 + C2 (vtune held), nA; the largest of the three
.meas tran leak_lo_na  avg par('i(Vlk1)*1e9') from=3000n to=3200n
.meas tran leak_mid_na avg par('i(Vlk2)*1e9') from=3000n to=3200n
.meas tran leak_hi_na  avg par('i(Vlk3)*1e9') from=3000n to=3200n
.meas tran iso_leak_na param='max(max(abs(leak_lo_na),abs(leak_mid_na)),abs(leak_hi_na))'
.end
