* ref_buf bench: edges, pulse, hold margin and current
* Reference: 250 MHz CMOS, 60 ps edges, through 50 ohm. clk2g: 2 GHz CMOS, 40 ps edges through
* 100 ohm, locked to 8 x f_ref; its first rising edge td2g after refin's (the /2 chain places it
* 100..300 ps after the sampling edge; td2g = 1.28 ns puts it about 90 ps after, and the deck
* is also run with the edge just missed, the latest the pulse can start and the least hold
* margin: td2g = 1.211 ns at tt, 1.300 ns at slow, 1.155 ns at fast). Loads: the real sspd
* (its sampler switch gates on ref and refb, its steering gates on pulse; tank inputs at 0 V),
* biased by the real bias block, and 8 fF on refd (kit flip-flop clock pin and a TSPC stage).
* Times are from refin's rising 50 % point of the 4th cycle; the currents are ref_buf's own
* supply (Vddb) and the sspd's (Vdds, its ib from the bias aside) averaged over 4 cycles.
.include ../netlist/bias.sp
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp

.param td2g=1.28n
Vddb vddb 0 {vdd}
Vdds vdds 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpd pd 0 0
Vgear gear 0 0
Xbias vdd vss pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
Vbvco ib_vco 0 0.6
Vbbuf ib_buf 0 0.6
Vbdiv ib_div 0 0.6
Vbcvt ib_cvt 0 0.6
Vbdrv ib_drv 0 0.6
Vbfll ib_fll 0 0.6
Vbcmp ib_cmp 0 0.6
Vrefs refs 0 PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)
Rref refs refin 50
V2g s2g 0 PULSE(0 {vdd} {td2g} 40p 40p 210p 500p)
R2g s2g clk2g 100
Vam out 0 0.6
* refd load: ~8 fF
Crefd refd 0 8f

Xrb vddb vss refin en clk2g ref refb pulse refd ref_buf
Xs vdds vss 0 0 ref refb pulse gear en out ib_ss sspd

.option method=trap
.tran 2p 30n 0 5p

.meas tran t_refin when v(refin)={vdd/2} rise=4
.meas tran t_ref when v(ref)={vdd/2} fall=4
.meas tran t_refb when v(refb)={vdd/2} rise=4
.meas tran t_pr when v(pulse)={vdd/2} rise=1 td=13.05n
.meas tran t_pf when v(pulse)={vdd/2} fall=1 td=13.05n
.meas tran t_rr when v(ref)={vdd/2} rise=1 td=13.05n
.meas tran t_refd when v(refd)={vdd/2} rise=4
.meas tran t_r80 when v(ref)={0.8*vdd} fall=4
.meas tran t_r20 when v(ref)={0.2*vdd} fall=4
.meas tran t_b20 when v(refb)={0.2*vdd} rise=4
.meas tran t_b80 when v(refb)={0.8*vdd} rise=4
.meas tran v_x find v(ref) when v(ref)=v(refb) cross=7
.meas tran i_avg avg i(vddb) from=13n to=29n
.meas tran i_ss avg i(vdds) from=13n to=29n
.meas tran tsamp_ps param='(t_ref-t_refin)*1e12'
.meas tran ref_fall_ps param='(t_r20-t_r80)*1e12'
.meas tran refb_rise_ps param='(t_b80-t_b20)*1e12'
.meas tran refb_skew_ps param='(t_refb-t_ref)*1e12'
.meas tran cross_v param='v_x'
.meas tran pulse_start_ps param='(t_pr-t_ref)*1e12'
.meas tran pulse_ns param='(t_pf-t_pr)*1e9'
.meas tran hold_margin_ps param='(t_rr-t_pf)*1e12'
.meas tran refd_ps param='(t_refd-t_refin)*1e12'
.meas tran i_ua param='-i_avg*1e6'
.meas tran sspd_ua param='-i_ss*1e6'
.meas tran power_uw param='-(i_avg+i_ss)*vdd*1e6'
.end
