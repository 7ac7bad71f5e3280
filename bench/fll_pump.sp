* fll_pump bench: dead zone, pump currents, lock charge, leak and the act latch, fed by the real pfd
* Three pfd + fll_pump pairs see one reference (250 MHz, 50 ohm, 60 ps edges). Each divider
* source runs 0.1 ns a cycle off the reference, so the phase offset steps by 0.1 ns each cycle:
*   A: div period 4.1 ns, offset -0.5 ns at cycle 0 growing to +2.5 ns at cycle 30 (UP, en = 1)
*   B: div period 3.9 ns, the same offsets with div leading (DN, en = 1)
*   C: as A with en = 0 (no current; act must still set)
* Cycle k: reference edge at 2 ns + k*4 ns, offset = -0.5 ns + k*0.1 ns.
* out of each pump is held at {vout} (0.6 V) by a source that is the ammeter: i(Vout_*) > 0 is
* current INTO out. ib: 10 uA with the bias mirror's 200 kohm output resistance beside it,
* AC-coupled (10 pF) so that it adds no DC current to the 10 uA.
* Figures: DZ is the delay from the leading input edge to fire (dz_up_ns, dz_dn_ns, mean dz_ns).
* The pump is blanked while the pfd resets (both high), so charge starts at an offset of DZ;
* fire and act start at a pulse width of DZ, an offset of DZ - t_reset (act_dz_ns). Charge per
* cycle at offsets 2.2 and 2.5 ns gives the pump current (slope, i_up_ua, i_dn_ua) and the step
* of charge at the onset (q_step_*_fc, from the stack nodes that wait collapsed).
.include ../netlist/pfd.sp
.include ../netlist/fll_pump.sp

.param tref=4n dstep=0.1n vout=0.6

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* reference and the two divider waveforms (CMOS, 60 ps edges, 50 % duty), each through 50 ohm
Vref  refs  0 PULSE(0 {vdd} 2n 60p 60p {tref/2-60p} {tref})
Vdivs divss 0 PULSE(0 {vdd} {2n-0.5n} 60p 60p {(tref+dstep)/2-60p} {tref+dstep})
Vdivf divfs 0 PULSE(0 {vdd} {2n+0.5n} 60p 60p {(tref-dstep)/2-60p} {tref-dstep})
Rref_a refs ref_a 50
Rref_b refs ref_b 50
Rref_c refs ref_c 50
Rdiv_a divss div_a 50
Rdiv_b divfs div_b 50
Rdiv_c divss div_c 50

* act_clr from the logic: a clear at start-up, and one at cycle 24 between pulses
Vclr act_clr 0 PWL(0 0 0.3n 0 0.36n {vdd} 1.5n {vdd} 1.56n 0 100.8n 0 100.86n {vdd} 101.3n {vdd} 101.36n 0)

* A: UP sweep, en = 1
Xpa vdd 0 ref_a div_a up_a dn_a pfd
Xfa vdd 0 up_a dn_a en out_a act_a act_clr ib_a fll_pump
Vout_a out_a 0 {vout}
Iib_a vdd ib_a 10u
Rib_a vdd rib_a 200k
Cib_a rib_a ib_a 10p
Cact_a act_a 0 3f
* act load: the logic's synchroniser flip-flop input

* B: DN sweep, en = 1
Xpb vdd 0 ref_b div_b up_b dn_b pfd
Xfb vdd 0 up_b dn_b en out_b act_b act_clr ib_b fll_pump
Vout_b out_b 0 {vout}
Iib_b vdd ib_b 10u
Rib_b vdd rib_b 200k
Cib_b rib_b ib_b 10p
Cact_b act_b 0 3f

* C: UP sweep, en = 0
Xpc vdd 0 ref_c div_c up_c dn_c pfd
Xfc vdd 0 up_c dn_c 0 out_c act_c act_clr ib_c fll_pump
Vout_c out_c 0 {vout}
Iib_c vdd ib_c 10u
Rib_c vdd rib_c 200k
Cib_c rib_c ib_c 10p
Cact_c act_c 0 3f

.option method=trap
.tran 5p 126n

* charge per cycle (fC, into out); cycles 5 (lock), 15 (1 ns), 27 (2.2 ns), 30 (2.5 ns); UP windows [ref_k-0.2n, ref_k+3.8n], DN [ref_k-3.2n, ref_k+0.8n]
.meas tran qa_lock  INTEG i(Vout_a) FROM=21.8n TO=25.8n
.meas tran qb_lock  INTEG i(Vout_b) FROM=18.8n TO=22.8n
.meas tran qa_10    INTEG i(Vout_a) FROM=61.8n TO=65.8n
.meas tran qb_10    INTEG i(Vout_b) FROM=58.8n TO=62.8n
.meas tran qa_22    INTEG i(Vout_a) FROM=109.8n TO=113.8n
.meas tran qa_25    INTEG i(Vout_a) FROM=121.8n TO=125.8n
.meas tran qb_22    INTEG i(Vout_b) FROM=106.8n TO=110.8n
.meas tran qb_25    INTEG i(Vout_b) FROM=118.8n TO=122.8n
.meas tran qc_25    INTEG i(Vout_c) FROM=121.8n TO=125.8n
.meas tran q_lock_fc param='max(abs(qa_lock),abs(qb_lock))*1e15'
.meas tran q_under_fc param='max(abs(qa_10),abs(qb_10))*1e15'
.meas tran q_en0_fc param='qc_25*1e15'
.meas tran i_up_ua param='-(qa_25-qa_22)/0.3n*1e6'
.meas tran i_dn_ua param='(qb_25-qb_22)/0.3n*1e6'

* leak at out between lock pulses (cycle 5, offset 0: 1.5 to 3.5 ns after the reference edge),
* en = 1 (A) and en = 0 (C), nA
.meas tran ia_leak AVG i(Vout_a) FROM=23.5n TO=25.5n
.meas tran ic_leak AVG i(Vout_c) FROM=23.5n TO=25.5n
.meas tran leak_na param='max(abs(ia_leak),abs(ic_leak))*1e9'

* t_reset: the later pulse of cycle 7 (offset +0.2 ns, dn is late)
.meas tran tres_a TRIG v(dn_a) VAL='vdd/2' RISE=1 TD=30n TARG v(dn_a) VAL='vdd/2' FALL=1 TD=30n
.meas tran treset_ps param='tres_a*1e12'

.meas tran tfire_a TRIG v(up_a) VAL='vdd/2' RISE=1 TD=109.8n TARG v(xfa.fire) VAL='vdd/2' RISE=1 TD=109.8n
.meas tran tfire_b TRIG v(dn_b) VAL='vdd/2' RISE=1 TD=106.8n TARG v(xfb.fire) VAL='vdd/2' RISE=1 TD=106.8n
.meas tran dz_up_ns param='tfire_a*1e9'
.meas tran dz_dn_ns param='tfire_b*1e9'
.meas tran dz_ns param='(tfire_a+tfire_b)/2*1e9'
.meas tran act_dz_ns param='dz_ns-tres_a*1e9'
* the charge step at the onset: q(offset) = q_step + i*(offset - dz) beyond DZ
.meas tran q_step_up_fc param='(-qa_22-i_up_ua*1e-6*(2.2n-tfire_a))*1e15'
.meas tran q_step_dn_fc param='(qb_22-i_dn_ua*1e-6*(2.2n-tfire_b))*1e15'

* act: quiet under DZ, the offset of the first set, clear, held, set again; set with en = 0
.meas tran act_quiet_v FIND v(act_a) AT=62n
.meas tran tact_a WHEN v(act_a)='vdd/2' RISE=1 TD=2n
.meas tran act_set_off_ns param='-0.5+0.1*floor((tact_a-2n)/tref)'
.meas tran act_pre_clr_v FIND v(act_a) AT=100.7n
.meas tran tclr_a TRIG v(act_clr) VAL='vdd/2' RISE=2 TARG v(act_a) VAL='vdd/2' FALL=1 TD=100n
.meas tran act_clr_ps param='tclr_a*1e12'
.meas tran act_held_v FIND v(act_a) AT=101.7n
.meas tran act_reset_v FIND v(act_a) AT=114n
.meas tran act_dn_v FIND v(act_b) AT=100.7n
.meas tran act_en0_v FIND v(act_c) AT=100.7n
.end
