* sspd bench: characteristic, gain, clip, offset and charge against time
* ref_buf and sspd biased by the real bias block. Reference: 250 MHz CMOS, 60 ps edges, through
* 50 ohm. clk2g: 2 GHz, 40 ps edges through 100 ohm, locked to 8 x f_ref, its first rising edge
* 280 ps after refin's (about 90 ps after the sampling edge, inside the 100..300 ps the /2 chain
* gives). Tank: an ideal 4 GHz sine, 0.5 V peak a side, through 100 ohm a side (the tank's
* impedance). out held by Vam (i(Vam) > 0: current into out).
* Runs: (1, 2) from tslide the tank runs 7.8 MHz above 16 x f_ref, so that the sampled phase
* slides through one period in 32 reference cycles, gear 0 and gear 1: per cycle the charge
* into out, the held voltage (while pulse is high) and the tank phase at the sampling edge; the
* lock phase is where the held voltage rises through zero. (3) the tank at 16 x f_ref at that
* phase, then the sampling phase stepped by 10 ps (0.25 rad) at 24.5 ns: offset, static gain
* and the share of one cycle's charge delivered against time. (4, 5) the lock phase with out at
* 0.25 and 0.95 V.
.include ../netlist/bias.sp
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp

.param gearv=0 vout=0.6 amp=0.5 th0=0 fslip=7.8125e6 tstep=1 dstep=10p tslide=12.5n
.param tstop=145.5n td2g=1.28n
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpd pd 0 0
Vgear gear 0 {gearv}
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
Vam out 0 {vout}
* refd load: kit flip-flop clock pin and a TSPC stage
Crefd refd 0 8f

Xrb vdd vss refin en clk2g ref refb pulse refd ref_buf
Xs vdd vss vcop vcon ref refb pulse gear en out ib_ss sspd

.csparam vddc={vdd}

.option method=trap
.save v(xs.hp) v(xs.hn) i(vam) v(ref) v(pulse)
.tran 5p {tstop} 0 10p

.control
set fv = 4e9
set fs = 7.8125e6
set tsl = 12.5e-9
let vmid = vddc/2
set vh = "$&vmid"
set vdc = "$&vddc"
set gi = 0
* runs 1, 2: the slide, gear 0 then gear 1
repeat 2
  if $gi = 0
    alterparam gearv = 0
  else
    alterparam gearv = $vdc
  end
  alterparam th0 = 0
  alterparam tslide = 12.5n
  alterparam tstep = 1
  alterparam tstop = 145.5n
  alterparam vout = 0.6
  reset
  run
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
  * clip: the largest and smallest mean current, the largest one's phase from the lock
  let km = 0
  let kn = 0
  let k = 0
  while k < nc
    if qc[k] > qc[km]
      let km = k
    end
    if qc[k] < qc[kn]
      let kn = k
    end
    let k = k + 1
  end
  let dph = pc[km] - phl
  let dph = dph - 2*pi*floor((dph + pi)/(2*pi))
  let cmax = qc[km]
  let cmin = qc[kn]
  let cps = dph/(2*pi*$fv)
  let t0 = ed[0]
  if $gi = 0
    set kpd0 = "$&kg"
    set clip0 = "$&cmax"
    set clipn0 = "$&cmin"
    set clipps0 = "$&cps"
    set lockph = "$&phl"
    set tref = "$&t0"
  else
    set kpd1 = "$&kg"
    set clip1 = "$&cmax"
    set clipn1 = "$&cmin"
    set clipps1 = "$&cps"
  end
  let gn = $gi + 1
  set gi = "$&gn"
end
* run 3: held at the lock phase, then the sampling phase stepped at 24.5 ns
let th = $lockph - 2*pi*$fv*$tref
let th = th - 2*pi*floor(th/(2*pi))
set th = "$&th"
alterparam th0 = $th
alterparam gearv = 0
alterparam tslide = 1
alterparam tstep = 24.5n
alterparam tstop = 42.5n
alterparam vout = 0.6
reset
run
let hwv = (v(xs.hp) - v(xs.hn))*v(pulse)
meas tran ts1 when v(ref)=$vh fall=5
meas tran ts2 when v(ref)=$vh fall=6
meas tran i0 avg i(vam) from=ts1 to=ts2
meas tran h0w integ hwv from=ts1 to=ts2
meas tran h0p integ v(pulse) from=ts1 to=ts2
meas tran tf when v(ref)=$vh fall=7
meas tran ts4 when v(ref)=$vh fall=9
meas tran ts5 when v(ref)=$vh fall=10
meas tran i1 avg i(vam) from=ts4 to=ts5
let tper = ts2 - ts1
let dq = (i1 - i0)*tper
let rs = vector(6)
let k = 1
while k <= 5
  let tx = tf + 2e-9*k
  let ty = tx - tper
  meas tran qx integ i(vam) from=tf to=$&tx
  let sa = (qx - i0*2e-9*k)/dq
  let sb = 0
  if ty > tf
    meas tran qy integ i(vam) from=tf to=$&ty
    let sb = (qy - i0*(ty - tf))/dq
  end
  let rs[k] = 100*(sa - sb)
  let k = k + 1
end
let kst = (i1 - i0)/(2*pi*$fv*10e-12)
let hlk = h0w/h0p
let r2 = rs[1]
let r4 = rs[2]
let r6 = rs[3]
let r8 = rs[4]
let r10 = rs[5]
set kst = "$&kst"
set hlk = "$&hlk"
set i0 = "$&i0"
set r2 = "$&r2"
set r4 = "$&r4"
set r6 = "$&r6"
set r8 = "$&r8"
set r10 = "$&r10"
* runs 4, 5: the lock phase with out at the ends of the window
alterparam tstep = 1
alterparam tstop = 26.5n
alterparam vout = 0.25
reset
run
meas tran ua when v(ref)=$vh fall=5
meas tran ub when v(ref)=$vh fall=6
meas tran iolo avg i(vam) from=ua to=ub
set iolo = "$&iolo"
alterparam vout = 0.95
reset
run
meas tran va when v(ref)=$vh fall=5
meas tran vb when v(ref)=$vh fall=6
meas tran iohi avg i(vam) from=va to=vb
set iohi = "$&iohi"
* figures
let s40 = sin(2*pi*$fv*40e-12)
let kpd_ua_per_rad = $kpd0*1e6
let kpd_gear_ua_per_rad = $kpd1*1e6
let gear_ratio = $kpd1/$kpd0
let clip_ua = $clip0*1e6
let clip_ps = $clipps0*1e12
let clip_low_ua = $clipn0*1e6
let clip_ratio = $clip0/($kpd0*s40)
let clip_gear_ua = $clip1*1e6
let clip_gear_ps = $clipps1*1e12
let clip_gear_low_ua = $clipn1*1e6
let clip_gear_ratio = $clip1/($kpd1*s40)
let kpd_static_ua_per_rad = $kst*1e6
let held_at_lock_mv = $hlk*1e3
let offset_na = $i0*1e9
let static_error_ps = $i0/$kpd0/(2*pi*$fv)*1e12
let offset_out025_na = $iolo*1e9
let offset_out095_na = $iohi*1e9
let error_out025_ps = $iolo/$kpd0/(2*pi*$fv)*1e12
let error_out095_ps = $iohi/$kpd0/(2*pi*$fv)*1e12
let share_2ns_pct = $r2
let share_4ns_pct = $r4
let share_6ns_pct = $r6
let share_8ns_pct = $r8
let share_10ns_pct = $r10
echo kpd_ua_per_rad = $&kpd_ua_per_rad
echo kpd_gear_ua_per_rad = $&kpd_gear_ua_per_rad
echo gear_ratio = $&gear_ratio
echo clip_ua = $&clip_ua
echo clip_ps = $&clip_ps
echo clip_low_ua = $&clip_low_ua
echo clip_ratio = $&clip_ratio
echo clip_gear_ua = $&clip_gear_ua
echo clip_gear_ps = $&clip_gear_ps
echo clip_gear_low_ua = $&clip_gear_low_ua
echo clip_gear_ratio = $&clip_gear_ratio
echo kpd_static_ua_per_rad = $&kpd_static_ua_per_rad
echo held_at_lock_mv = $&held_at_lock_mv
echo offset_na = $&offset_na
echo static_error_ps = $&static_error_ps
echo offset_out025_na = $&offset_out025_na
echo offset_out095_na = $&offset_out095_na
echo error_out025_ps = $&error_out025_ps
echo error_out095_ps = $&error_out095_ps
echo share_2ns_pct = $&share_2ns_pct
echo share_4ns_pct = $&share_4ns_pct
echo share_6ns_pct = $&share_6ns_pct
echo share_8ns_pct = $&share_8ns_pct
echo share_10ns_pct = $&share_10ns_pct
.endc
.end
