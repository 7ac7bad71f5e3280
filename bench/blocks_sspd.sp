* sspd characteristic: static, phase step, slide; gear release
* ref_buf and sspd biased by the real bias block. Reference: 250 MHz CMOS, 60 ps edges,
* through 50 ohm; from tstep on, its edges come dstep later (a step of the sampling phase).
* clk2g: 2 GHz, 40 ps edges through 100 ohm, locked to 8 x f_ref, its first rising edge td2g
* after refin's (the /2 chain's delay places it 100..300 ps after the sampling edge).
* Tank: an ideal 4 GHz sine, amp peak a side around 0 V, through 100 ohm a side (the tank's
* impedance), phase th0; from tslide on it runs fslip above 16 x f_ref, so that the sampled
* phase slides through a whole period. out held at vout by Vam (i(Vam) > 0: current into out).
* With kick = 1: gear high, then falling at trel in tgf through 1 kohm as the loop bench drives
* it, the tank held at th0, and out into the loop filter (gear on both) through Vam at 0 V, the
* filter started at vout.
.include ../netlist/bias.sp
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp
.include ../netlist/loop_filter.sp

.param gearv=0 vout=0.6 amp=0.5 th0=0 fslip=31.25e6 tstep=12.5n dstep=10p tslide=24.5n
.param tstop=57n td2g=1.28n kick=0 trel=18.8n tgf=1n tmax=12p
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpd pd 0 0
.if (kick == 1)
Vgear gsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+tgf} 0)
Rgear gsrc gear 1k
.else
Vgear gear 0 {gearv}
.endif
Xbias vdd vss pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
* other bias outputs into sources at their consumers' levels
Vbvco ib_vco 0 0.6
Vbbuf ib_buf 0 0.6
Vbdiv ib_div 0 0.6
Vbcvt ib_cvt 0 0.6
Vbdrv ib_drv 0 0.6
Vbfll ib_fll 0 0.6
Vbcmp ib_cmp 0 0.6

Vra ra 0 PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)
Vrb rb 0 PULSE(0 {vdd} {1n+dstep} 60p 60p 1.94n 4n)
Bref refs 0 V = time < tstep ? v(ra) : v(rb)
Rref refs refin 50
V2g s2g 0 PULSE(0 {vdd} {td2g} 40p 40p 210p 500p)
R2g s2g clk2g 100
Btp tp 0 V = amp*sin(8e9*pi*time + th0 + (time > tslide ? 2*pi*fslip*(time - tslide) : 0))
Btn tn 0 V = -amp*sin(8e9*pi*time + th0 + (time > tslide ? 2*pi*fslip*(time - tslide) : 0))
Rtp tp vcop 100
Rtn tn vcon 100
.if (kick == 1)
Vam out fin 0
Xlf vdd vss fin vtune 0 0 0 0 gear vss loop_filter
.ic v(vtune)={vout} v(xlf.xc1)={vout}
.else
Vam out 0 {vout}
.endif
* refd load: kit flip-flop clock pin and a TSPC stage
Crefd refd 0 8f

Xrb vdd vss refin en clk2g ref refb pulse refd ref_buf
Xs vdd vss vcop vcon ref refb pulse gear en out ib_ss sspd

.option method=trap
.save v(xs.hp) v(xs.hn) i(vam) v(ref) v(pulse) v(refin)
.if (kick == 1)
.save v(vtune) v(xlf.xc1)
.endif
.tran 5p {tstop} 0 {tmax}
.end
