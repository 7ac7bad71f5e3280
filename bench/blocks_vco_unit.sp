* One fine unit switching in, at ns steps
.include ../netlist/coil.sp
.include ../netlist/vco.sp
.param tsw=10n tstop=10u

* fb from a logic output: 100 ps edge through 1 kohm
Vfb   fbs 0 pwl(0 0 {tsw} 0 {tsw+100p} {vdd})
Rfb   fbs fb 1k
* the unit on the coil, which holds its gates at the tank's 0 V
Xcoil tankp tankn 0 coil
Xunit tankp tankn fb w 0 vco_fine

.option method=trap
.save v(w) v(fb)
.tran 1n {tstop} 0 2n
.meas tran t63_s when v(w)={0.632*vdd} rise=1
.meas tran tau_us param='(t63_s-tsw)*1e6'
.end
