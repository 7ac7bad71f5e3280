* pfd bench: up/dn widths at offsets of 0, +-0.5 and +-2 ns, reset delay, t_reset
* Five pfd instances share one reference (250 MHz CMOS, 50 ohm, 60 ps edges); each has its own
* divider source, the same waveform delayed by its offset (positive: ref before div, so up).
* Each pfd is loaded by its real next stage, a fll_pump (ib: 10 uA with the bias mirror's
* 200 kohm AC-coupled beside it; out held at 0.6 V; en = 1).
* Widths are measured on the fifth cycle (reference edge at 18 ns), at vdd/2.
.include ../netlist/pfd.sp
.include ../netlist/fll_pump.sp

.param tref=4n

Vdd vdd 0 {vdd}
Vref refs 0 PULSE(0 {vdd} 2n 60p 60p {tref/2-60p} {tref})
Vclr act_clr 0 0

.subckt pfd_load vdd ref div up dn act_clr off=0
* one divider source at offset off, the pfd and its fll_pump
Vdiv divs 0 PULSE(0 {vdd} {2n+off} 60p 60p {tref/2-60p} {tref})
Rdiv divs div 50
Xp vdd 0 ref div up dn pfd
Xf vdd 0 up dn vdd out act act_clr ib fll_pump
Vout out 0 0.6
Iib vdd ib 10u
Rib vdd rib 200k
Cib rib ib 10p
Cact act 0 3f
.ends pfd_load

Rr0  refs r0  50
Rrp1 refs rp1 50
Rrm1 refs rm1 50
Rrp2 refs rp2 50
Rrm2 refs rm2 50
X0  vdd r0  d0  up0  dn0  act_clr pfd_load off=0
Xp1 vdd rp1 dp1 upp1 dnp1 act_clr pfd_load off=0.5n
Xm1 vdd rm1 dm1 upm1 dnm1 act_clr pfd_load off=-0.5n
Xp2 vdd rp2 dp2 upp2 dnp2 act_clr pfd_load off=2n
Xm2 vdd rm2 dm2 upm2 dnm2 act_clr pfd_load off=-2n

.option method=trap
.tran 2p 22n

* pulses of cycle 4: for ref first, search from 17.8 ns; for div first, from 15.5 ns
.meas tran tu0   TRIG v(up0)  VAL='vdd/2' RISE=1 TD=15.5n TARG v(up0)  VAL='vdd/2' FALL=1 TD=15.5n
.meas tran td0   TRIG v(dn0)  VAL='vdd/2' RISE=1 TD=15.5n TARG v(dn0)  VAL='vdd/2' FALL=1 TD=15.5n
.meas tran tup1  TRIG v(upp1) VAL='vdd/2' RISE=1 TD=17.8n TARG v(upp1) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tdp1  TRIG v(dnp1) VAL='vdd/2' RISE=1 TD=17.8n TARG v(dnp1) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tum1  TRIG v(upm1) VAL='vdd/2' RISE=1 TD=15.5n TARG v(upm1) VAL='vdd/2' FALL=1 TD=15.5n
.meas tran tdm1  TRIG v(dnm1) VAL='vdd/2' RISE=1 TD=15.5n TARG v(dnm1) VAL='vdd/2' FALL=1 TD=15.5n
.meas tran tup2  TRIG v(upp2) VAL='vdd/2' RISE=1 TD=17.8n TARG v(upp2) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tdp2  TRIG v(dnp2) VAL='vdd/2' RISE=1 TD=17.8n TARG v(dnp2) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran tum2  TRIG v(upm2) VAL='vdd/2' RISE=1 TD=15.5n TARG v(upm2) VAL='vdd/2' FALL=1 TD=15.5n
.meas tran tdm2  TRIG v(dnm2) VAL='vdd/2' RISE=1 TD=15.5n TARG v(dnm2) VAL='vdd/2' FALL=1 TD=15.5n
.meas tran up_0_ps     param='tu0*1e12'
.meas tran dn_0_ps     param='td0*1e12'
.meas tran up_p0p5_ps  param='tup1*1e12'
.meas tran dn_p0p5_ps  param='tdp1*1e12'
.meas tran up_m0p5_ps  param='tum1*1e12'
.meas tran dn_m0p5_ps  param='tdm1*1e12'
.meas tran up_p2_ps    param='tup2*1e12'
.meas tran dn_p2_ps    param='tdp2*1e12'
.meas tran up_m2_ps    param='tum2*1e12'
.meas tran dn_m2_ps    param='tdm2*1e12'
* t_reset: the shortest pulse (the later input's); the reset delay: later output high to RESET_B low
.meas tran treset_ps param='min(min(min(tdp1,tum1),min(tdp2,tum2)),min(tu0,td0))*1e12'
.meas tran trd TRIG v(dnp1) VAL='vdd/2' RISE=1 TD=17.8n TARG v(xp1.xp.rstb) VAL='vdd/2' FALL=1 TD=17.8n
.meas tran trst_dly_ps param='trd*1e12'
* the gain: width difference over offset (1 = linear), from +-2 ns
.meas tran gain_pd param='((tup2-tdp2)-(tum2-tdm2))/4n'
.end
