* sspd noise at its lock point: the sampler's held noise and the pump's output current noise
* The sspd biased by the real bias block. The tank at 0 V through 100 ohm a side (the tank's
* impedance): at lock the sampled difference is near zero. out held at vout by Vam, whose
* current is the pump's output. One run a mode:
*   mode 0, track: ref high, refb low; y is the held difference v(xs.hp) - v(xs.hn)
*   mode 1 and 2, hold with the pump on and off: ref low, pulse high (1) or low (2); the hold
*   nodes kept at their tracked level; y is i(Vam)
.include ../netlist/bias.sp
.include ../netlist/sspd.sp

.param vout=0.6 tag=0 mode=0
.csparam tag={tag}
.csparam mode={mode}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpd pd 0 0
Vgear gear 0 0
Xbias vdd vss pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
* other bias outputs into sources at their consumers' levels
Vbvco ib_vco 0 0.6
Vbbuf ib_buf 0 0.6
Vbdiv ib_div 0 0.6
Vbcvt ib_cvt 0 0.6
Vbdrv ib_drv 0 0.6
Vbfll ib_fll 0 0.6
Vbcmp ib_cmp 0 0.6

* logic levels for the mode
Vref ref 0 {mode == 0 ? vdd : 0} ac 1
Vrefb refb 0 {mode == 0 ? 0 : vdd}
Vpul pulse 0 {mode == 1 ? vdd : 0}
Rtp vcop 0 100
Rtn vcon 0 100
Vam out 0 {vout}
Xs vdd vss vcop vcon ref refb pulse gear en out ib_ss sspd
* in hold the held value's own noise is the sampled kT/C of mode 0, reset every cycle: the
* hold nodes are held at the tracked level (the sampler's bias) by silent sources
.if (mode != 0)
Ehp xs.hp 0 ib_ss 0 1
Ehn xs.hn 0 ib_ss 0 1
.endif
* the output current as a voltage (B sources are silent)
.param ki={mode == 0 ? 0 : 1} kh={mode == 0 ? 1 : 0}
By y 0 v = ki*i(vam) + kh*(v(xs.hp) - v(xs.hn))
.option noinit

.control
set noaskquit
let tg = floor(tag + 0.5)
set tgs = "$&tg"
let md = floor(mode + 0.5)
set mds = "$&md"
op
let i_out_a = i(vam)
print i_out_a
noise v(y) vref dec 20 1k 200g
setplot previous
write sspd_noise_{$tgs}_{$mds}.raw onoise_spectrum
.endc
.end
