pfd and fll_pump: dead zone, pump current, act
* alone = 0, A: a pfd + fll_pump pair; the reference (250 MHz, 50 ohm, 60 ps edges) and a
*    divider source that lags by offa + k*dstep in cycle k, so UP grows by dstep a cycle; act
*    cleared 1.1 ns after each divider edge
* alone = 1, C and D: a pump alone, its up (C) or dn (D) from a kit buffer, 3.4 ns high each
*    cycle: the pump current once it runs, and the dead zone from dn
* Cycle k: reference edge at 2 ns + k*tref, ncyc cycles. out of each pump is held at 0.6 V by a
* source that is the ammeter (i(Vout_*) > 0 into out). ib: the real bias block's 10 uA outputs,
* each into a pump or into a diode as the pump's own ib input.
.include ../netlist/bias.sp
.include ../netlist/pfd.sp
.include ../netlist/fll_pump.sp
.option method=trap

.param tref=4n dstep=0.1n offa=1.0n ncyc=16 vout=0.6 tmax=20p alone=0

Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 {vdd}

* bias: the 10 uA outputs feed the pumps, the 50 uA ones consumer-like diodes
Xbias vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_a ib_b ib_c bias
XLvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLcvt ib_cvt ib_cvt 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

.if (alone == 0)
* reference and divider waveforms, CMOS with 60 ps edges, each through 50 ohm
Vref  refs  0 PULSE(0 {vdd} 2n 60p 60p {tref/2-60p} {tref})
Vdiva divas 0 PULSE(0 {vdd} {2n+offa} 60p 60p {(tref+dstep)/2-60p} {tref+dstep})
Rref_a refs ref_a 50
Rdiv_a divas div_a 50

* act_clr from the logic: at the start, then once a cycle between the pulses (offa = 1 ns)
Vclra clr_a 0 PULSE(0 {vdd} {2n+offa+1.1n-tref-dstep} 60p 60p 100p {tref+dstep})

* A: UP sweep
* rstn clears both flip-flops until 1 ns, before the first edges: no state from the operating point
Vrst rstn 0 PWL(0 0 1n 0 1.06n {vdd})
Xpa vdd 0 ref_a div_a up_a dn_a rstn pfd
Xfa vdd 0 up_a dn_a en out_a act_a clr_a ib_a fll_pump
Vout_a out_a 0 {vout}
* act load: the logic's synchroniser flip-flop input
Cact_a act_a 0 3f
* ib_b, ib_c: as a pump's ib input
XLb ib_b ib_b 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLc ib_c ib_c 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.save v(ref_a) v(up_a) v(dn_a) v(xfa.fire) v(act_a) v(clr_a) i(Vout_a)
.else
* C and D: pumps driven alone
Vpc pcs 0 PULSE(0 {vdd} 2n 50p 50p 3.4n {tref})
Xbc up_c pcs vdd 0 sg13g2_buf_1
Xfc vdd 0 up_c 0 en out_c act_c 0 ib_b fll_pump
Vout_c out_c 0 {vout}
Xbd dn_d pcs vdd 0 sg13g2_buf_1
Xfd vdd 0 0 dn_d en out_d act_d 0 ib_c fll_pump
Vout_d out_d 0 {vout}
* ib_a: as a pump's ib input
XLa ib_a ib_a 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.save v(up_c) v(dn_d) v(xfc.fire) v(xfd.fire) i(Vout_c) i(Vout_d)
.endif

.tran 5p {2n+ncyc*tref+1n} 0 {tmax}
.end
