* ref_buf bench: edges, pulse and current from a 50 ohm reference source
* Reference: 250 MHz CMOS, 60 ps edges, through 50 ohm. Loads: the real sspd (its switch gates
* on ref and refb, its pump switch on pulse; tank inputs at 0 V, ib 10 uA with a parallel
* 200 kohm for the bias mirror), and 8 fF on refd (kit flip-flop clock pin plus a TSPC stage).
* Times are from refin's rising 50 % point of the 4th cycle; the current is ref_buf's own
* supply (Vddb) averaged over 4 cycles.
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp

Vddb vddb 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vgear gear 0 0
Vrefs refs 0 PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)
Rref refs refin 50
Iib vdd ib 10u
Rib vdd ib 200k
Vam out 0 0.6
* refd load: ~8 fF
Crefd refd 0 8f

Xrb vddb vss refin en ref refb pulse refd ref_buf
Xs vdd vss 0 0 ref refb pulse gear en out ib sspd

.option method=trap
.tran 2p 30n 0 2p

.meas tran t_refin when v(refin)={vdd/2} rise=4
.meas tran t_ref when v(ref)={vdd/2} fall=4
.meas tran t_refb when v(refb)={vdd/2} rise=4
.meas tran t_pr when v(pulse)={vdd/2} rise=4
.meas tran t_pf when v(pulse)={vdd/2} fall=4
.meas tran t_refd when v(refd)={vdd/2} rise=4
.meas tran t_r80 when v(ref)={0.8*vdd} fall=4
.meas tran t_r20 when v(ref)={0.2*vdd} fall=4
.meas tran t_x when v(ref)=v(refb) cross=7
.meas tran v_x find v(ref) when v(ref)=v(refb) cross=7
.meas tran i_avg avg i(vddb) from=13n to=29n
.meas tran tsamp_ps param='(t_ref-t_refin)*1e12'
.meas tran ref_fall_ps param='(t_r20-t_r80)*1e12'
.meas tran refb_skew_ps param='(t_refb-t_ref)*1e12'
.meas tran cross_v param='v_x'
.meas tran pulse_start_ps param='(t_pr-t_ref)*1e12'
.meas tran pulse_ns param='(t_pf-t_pr)*1e9'
.meas tran refd_ps param='(t_refd-t_refin)*1e12'
.meas tran i_ua param='-i_avg*1e6'
.end
