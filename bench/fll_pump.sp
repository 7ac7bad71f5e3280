fll_pump bench: dead zone, pump currents, lock charge, leak and the act latch, fed by the real pfd
* Three pfd + fll_pump pairs see one reference (250 MHz, 50 ohm, 60 ps edges). Each divider
* source runs 0.1 ns a cycle off the reference, so the phase offset steps by 0.1 ns each cycle:
*   A: div period 4.1 ns, offset -0.5 ns at cycle 0 growing to +2.6 ns at cycle 31 (UP, en = 1)
*   B: div period 3.9 ns, the same offsets with div leading (DN, en = 1)
*   C: as A with en = 0 (no current; act must still set)
*   D, E: a pump alone, its up (D) or dn (E) from a kit buffer, 6 ns high every 12 ns: the
*      pump current once it runs
* Cycle k: reference edge at 2 ns + k*4 ns, offset = -0.5 ns + k*0.1 ns. The pfd delays ref
* through three kit cells before its flip-flop; each divided input passes the same three
* cells, so the offsets above are the offsets at the flip-flops.
* out of each pump is held at {vout} (0.6 V) by a source that is the ammeter: i(Vout_*) > 0 is
* current INTO out. ib: the real bias blocks' 10 uA outputs, one a pump (two blocks).
* Figures: DZ is the delay from the leading input edge to fire (dz_up_ns, dz_dn_ns, mean dz_ns).
* The pump is blanked while the pfd resets (both high), so charge starts at an offset of DZ;
* fire and act start at a pulse width of DZ, an offset of DZ - t_reset (act_dz_ns). The pump
* current (i_up_ua, i_dn_ua) is D's and E's mean over their third pulse, 3.2 to 5.9 ns into it.
.include ../netlist/bias.sp
.include ../netlist/pfd.sp
.include ../netlist/fll_pump.sp

.param tref=4n dstep=0.1n vout=0.6

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpd pd 0 0

* bias: the 10 uA outputs feed the pumps, the 50 uA ones consumer-like diodes
Xbias vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_a ib_b ib_c bias
Xbias2 vdd 0 pd vptat2 ib_vco2 ib_buf2 ib_div2 ib_cvt2 ib_drv2 ib_d ib_e ib_f bias
XLvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLcvt ib_cvt ib_cvt 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLvco2 ib_vco2 ib_vco2 vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdiv2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLcvt2 ib_cvt2 ib_cvt2 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv2 ib_drv2 ib_drv2 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLf   ib_f ib_f 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* reference and the two divider waveforms (CMOS, 60 ps edges, 50 % duty), each through 50 ohm
Vref  refs  0 PULSE(0 {vdd} 2n 60p 60p {tref/2-60p} {tref})
Vdivs divss 0 PULSE(0 {vdd} {2n-0.5n} 60p 60p {(tref+dstep)/2-60p} {tref+dstep})
Vdivf divfs 0 PULSE(0 {vdd} {2n+0.5n} 60p 60p {(tref-dstep)/2-60p} {tref-dstep})
Rref_a refs ref_a 50
Rref_b refs ref_b 50
Rref_c refs ref_c 50
Rdiv_a divss div_a0 50
Rdiv_b divfs div_b0 50
Rdiv_c divss div_c0 50

* each divided input through a copy of the pfd's ref-path delay
Xda1 div_a1 div_a0 vdd 0 sg13g2_dlygate4sd3_1
Xda2 div_a2 div_a1 vdd 0 sg13g2_dlygate4sd3_1
Xda3 div_a div_a2 vdd 0 sg13g2_buf_1
Xdb1 div_b1 div_b0 vdd 0 sg13g2_dlygate4sd3_1
Xdb2 div_b2 div_b1 vdd 0 sg13g2_dlygate4sd3_1
Xdb3 div_b div_b2 vdd 0 sg13g2_buf_1
Xdc1 div_c1 div_c0 vdd 0 sg13g2_dlygate4sd3_1
Xdc2 div_c2 div_c1 vdd 0 sg13g2_dlygate4sd3_1
Xdc3 div_c div_c2 vdd 0 sg13g2_buf_1

* act_clr from the logic: a clear at start-up, and one between cycle 30's pulse (which ends
* up to 126.2 ns at the flip-flops, its fire a little later) and cycle 31's firing (not before
* 127.8 ns)
Vclr act_clr 0 PWL(0 0 0.3n 0 0.36n {vdd} 1.5n {vdd} 1.56n 0 126.8n 0 126.86n {vdd} 127.2n {vdd} 127.26n 0)

* rstn clears the pfds' flip-flops until 1 ns, before the first edges: no state from the
* operating point
Vrst rstn 0 PWL(0 0 1n 0 1.06n {vdd})

* A: UP sweep, en = 1
Xpa vdd 0 ref_a div_a up_a dn_a rstn pfd
Xfa vdd 0 up_a dn_a en out_a act_a act_clr ib_a fll_pump
Vout_a out_a 0 {vout}
* act load: the logic's synchroniser flip-flop input
Cact_a act_a 0 3f

* B: DN sweep, en = 1
Xpb vdd 0 ref_b div_b up_b dn_b rstn pfd
Xfb vdd 0 up_b dn_b en out_b act_b act_clr ib_b fll_pump
Vout_b out_b 0 {vout}
Cact_b act_b 0 3f

* D, E: pumps driven alone
Vpd_s pds 0 PULSE(0 {vdd} 2n 50p 50p 6n 12n)
Xbd up_d pds vdd 0 sg13g2_buf_1
Xfd vdd 0 up_d 0 en out_d act_d 0 ib_d fll_pump
Vout_d out_d 0 {vout}
Xbe dn_e pds vdd 0 sg13g2_buf_1
Xfe vdd 0 0 dn_e en out_e act_e 0 ib_e fll_pump
Vout_e out_e 0 {vout}

* C: UP sweep, en = 0
Xpc vdd 0 ref_c div_c up_c dn_c rstn pfd
Xfc vdd 0 up_c dn_c 0 out_c act_c act_clr ib_c fll_pump
Vout_c out_c 0 {vout}
Cact_c act_c 0 3f

.option method=trap
.tran 5p 131n

* charge per cycle (fC, into out); cycles 5 (lock), 15 (1 ns), 31 (2.6 ns)
* UP windows [ref_k-0.2n, ref_k+3.8n], DN [ref_k-3.2n, ref_k+0.8n], each 0.75 ns later: the pulses
* start at the flip-flops, after the ref-path delay (0.75 ns at tt, 0.6 to 1.0 over the corners)
.meas tran qa_lock  INTEG i(Vout_a) FROM=22.55n TO=26.55n
.meas tran qb_lock  INTEG i(Vout_b) FROM=19.55n TO=23.55n
.meas tran qa_10    INTEG i(Vout_a) FROM=62.55n TO=66.55n
.meas tran qb_10    INTEG i(Vout_b) FROM=59.55n TO=63.55n
.meas tran qa_26    INTEG i(Vout_a) FROM=126.55n TO=130.55n
.meas tran qb_26    INTEG i(Vout_b) FROM=123.55n TO=127.55n
.meas tran qc_26    INTEG i(Vout_c) FROM=126.55n TO=130.55n
.meas tran q_lock_fc param='max(abs(qa_lock),abs(qb_lock))*1e15'
.meas tran q_under_fc param='max(abs(qa_10),abs(qb_10))*1e15'
.meas tran q_en0_fc param='qc_26*1e15'
.meas tran id_avg AVG i(Vout_d) FROM=29.2n TO=31.9n
.meas tran ie_avg AVG i(Vout_e) FROM=29.2n TO=31.9n
.meas tran i_up_ua param='-id_avg*1e6'
.meas tran i_dn_ua param='ie_avg*1e6'

* leak at out between lock pulses (cycle 5, offset 0: 2.5 to 3.8 ns after the pulse's start,
* once the timer node has recovered),
* en = 1 (A) and en = 0 (C), nA
.meas tran ia_leak AVG i(Vout_a) FROM=25.25n TO=26.55n
.meas tran ic_leak AVG i(Vout_c) FROM=25.25n TO=26.55n
.meas tran leak_na param='max(abs(ia_leak),abs(ic_leak))*1e9'

* t_reset: the later pulse of cycle 7 (offset +0.2 ns, dn is late)
.meas tran tres_a TRIG v(dn_a) VAL='vdd/2' RISE=1 TD=30n TARG v(dn_a) VAL='vdd/2' FALL=1 TD=30n
.meas tran treset_ps param='tres_a*1e12'

.meas tran tfire_a TRIG v(up_a) VAL='vdd/2' RISE=1 TD=125.8n TARG v(xfa.fire) VAL='vdd/2' RISE=1 TD=125.8n
.meas tran tfire_b TRIG v(dn_b) VAL='vdd/2' RISE=1 TD=122.8n TARG v(xfb.fire) VAL='vdd/2' RISE=1 TD=122.8n
.meas tran dz_up_ns param='tfire_a*1e9'
.meas tran dz_dn_ns param='tfire_b*1e9'
.meas tran dz_ns param='(tfire_a+tfire_b)/2*1e9'
.meas tran act_dz_ns param='dz_ns-tres_a*1e9'
* charge at an offset of 2.6 ns, beyond DZ at every corner
.meas tran q_up_2p6_fc param='-qa_26*1e15'
.meas tran q_dn_2p6_fc param='qb_26*1e15'

* act: quiet under DZ, the offset of the first set, clear, held, set again; set with en = 0
.meas tran act_quiet_v FIND v(act_a) AT=62n
.meas tran tact_a WHEN v(act_a)='vdd/2' RISE=1 TD=2n
.meas tran act_set_off_ns param='-0.5+0.1*floor((tact_a-2n)/tref)'
.meas tran act_pre_clr_v FIND v(act_a) AT=125.2n
.meas tran tclr_a TRIG v(act_clr) VAL='vdd/2' RISE=2 TARG v(act_a) VAL='vdd/2' FALL=1 TD=125n
.meas tran act_clr_ps param='tclr_a*1e12'
.meas tran act_held_v FIND v(act_a) AT=127.6n
.meas tran act_reset_v FIND v(act_a) AT=130.5n
.meas tran act_dn_v FIND v(act_b) AT=125.2n
.meas tran act_en0_v FIND v(act_c) AT=125.2n
.end
