* ref_buf noise at its sampling edge
* ref_buf into its real load (the sspd's sampler gates; tank inputs at 0 V), biased by the real
* bias block, clk2g low. refin is held where ref crosses vdd/2 on the sampling edge (found by a
* sweep), with rl still low there (it follows refin only after the track edge's delay: held low
* for the operating point by 1 MH, open for the noise). The noise is referred to refin, the
* edge's input; the deck prints the crossing level and the stage's gain there.
.include ../netlist/bias.sp
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp

.param tag=0
.csparam tag={tag}
.csparam vsup={vdd}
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

Vin refin 0 0.5
V2g clk2g 0 0
Vrl hrl 0 0
Lrl hrl xrb.rl 1meg
Rtp vcop 0 100
Rtn vcon 0 100
Vam out 0 0.6
* refd load: kit flip-flop clock pin and a TSPC stage
Crefd refd 0 8f
Xrb vdd vss refin en clk2g ref refb pulse refd ref_buf
Xs vdd vss vcop vcon ref refb pulse gear en out ib_ss sspd
.option noinit

.control
set noaskquit
let tg = floor(tag + 0.5)
set tgs = "$&tg"
dc vin 0 $&vsup 1m
let half = vsup/2
meas dc vx_v when v(ref)=half fall=1
print vx_v
alter vin dc = $&vx_v
alter vin ac = 1
ac lin 1 1meg 1meg
let gain_ref = abs(v(ref))
print gain_ref
noise v(ref) vin dec 20 1k 200g
setplot previous
write ref_noise_{$tgs}.raw onoise_spectrum inoise_spectrum
.endc
.end
