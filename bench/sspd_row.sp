* sspd row: the detector's gain K_pd, on the drawn cell alone
* The slide of bench sspd (its run 1), cut to one run: ref_buf and sspd biased by the real bias
* block; reference 250 MHz CMOS with 60 ps edges through 50 ohm; clk2g 2 GHz with 40 ps edges
* through 100 ohm, its first rising edge 280 ps after refin's; the tank an ideal 4 GHz sine of
* 0.5 V peak a side through 100 ohm a side, 7.8125 MHz above 16 x f_ref from 12.5 ns on, so that
* the sampled phase slides through one period in 32 reference cycles; out held at 0.6 V by Vam
* (i(Vam) > 0: current into out); gear 0. Per cycle the charge into out, the held voltage while
* pulse is high, and the tank phase at the sampling edge; the lock phase is where the held
* voltage rises through zero, and K_pd the slope of the mean current over the four cycles around it.
.include ../netlist/bias.sp
.include ../netlist/ref_buf.sp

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

Vra refs 0 PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)
Rref refs refin 50
V2g s2g 0 PULSE(0 {vdd} 1.28n 40p 40p 210p 500p)
R2g s2g clk2g 100
Btp tp 0 V = 0.5*sin(8e9*pi*time + (time > 12.5n ? 2*pi*7.8125e6*(time - 12.5n) : 0))
Btn tn 0 V = -0.5*sin(8e9*pi*time + (time > 12.5n ? 2*pi*7.8125e6*(time - 12.5n) : 0))
Rtp tp vcop 100
Rtn tn vcon 100
Vam out 0 0.6
* refd load: kit flip-flop clock pin and a TSPC stage
Crefd refd 0 8f

Xrb vdd vss refin en clk2g ref refb pulse refd ref_buf
Xs vdd vss vcop vcon ref refb pulse gear en out ib_ss sspd

.csparam vddc={vdd}

.option method=trap
.save v(xs.hp) v(xs.hn) i(vam) v(ref) v(pulse)
.tran 5p 145.5n 0 10p

.control
set num_threads=1
run
set fv = 4e9
set fs = 7.8125e6
set tsl = 12.5e-9
let vmid = vddc/2
set vh = "$&vmid"
let nc = 32
let ed = vector(nc + 1)
let qc = vector(nc)
let hc = vector(nc)
let pc = vector(nc)
let hwv = (v(xs.hp) - v(xs.hn))*v(pulse)
let k = 0
while k <= nc
  let n = k + 4
  meas tran te when v(ref)=$vh fall=$&n
  let ed[k] = te
  let k = k + 1
end
let k = 0
while k < nc
  let ta = ed[k]
  let tb = ed[k+1]
  meas tran qi integ i(vam) from=$&ta to=$&tb
  meas tran hw integ hwv from=$&ta to=$&tb
  meas tran pw integ v(pulse) from=$&ta to=$&tb
  let qc[k] = qi/(tb - ta)
  let hc[k] = hw/pw
  let pc[k] = 2*pi*$fv*ed[0] + 2*pi*$fv*(ta - ed[0] - 4e-9*k) + 2*pi*$fs*(ta - $tsl)
  let k = k + 1
end
* the lock: the held voltage rises through zero between cycles kz and kz + 1
let kz = -1
let k = nc - 2
while k >= 0
  if hc[k] < 0
    if hc[k+1] >= 0
      let kz = k
    end
  end
  let k = k - 1
end
if kz < 1
  echo error: no rising zero of the held voltage inside the slide
  quit 1
end
let fz = -hc[kz]/(hc[kz+1] - hc[kz])
let phl = pc[kz] + fz*(pc[kz+1] - pc[kz])
* gain: least squares over the four cycles around the zero
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = kz - 1
while k <= kz + 2
  let x = pc[k] - phl
  let sx = sx + x
  let sy = sy + qc[k]
  let sxx = sxx + x*x
  let sxy = sxy + x*qc[k]
  let k = k + 1
end
let kg = (4*sxy - sx*sy)/(4*sxx - sx*sx)
* clip: the largest and smallest mean current over the slide
let cmax = vecmax(qc)
let cmin = vecmin(qc)
let kpd_ua_per_rad = kg*1e6
let clip_ua = cmax*1e6
let clip_low_ua = cmin*1e6
echo kpd_ua_per_rad = $&kpd_ua_per_rad
echo clip_ua = $&clip_ua
echo clip_low_ua = $&clip_low_ua
.endc
.end
