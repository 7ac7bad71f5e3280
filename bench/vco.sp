* VCO bench: bands, gain, fine unit, start-up, vtune ripple
.include ../netlist/bias.sp
.include ../netlist/coil.sp
.include ../netlist/vco.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/sspd.sp
.include ../netlist/loop_filter.sp

.param vt=0.6 fine=7 fx=0 c0=0 c1=0 c2=0 c3=0 c4=0

* the VCO on a supply of its own, so that its current reads alone
Vdd   vdd 0 {vdd}
Vddv  vddv 0 {vdd}

* bias, pd low from a logic output
Vpd   pds 0 0
Rpd   pds pd 1k
Xbias vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
* the other consumers' input diodes
XLcvt ib_cvt ib_cvt 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll ib_fll ib_fll 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cvptat vptat 0 10f

* vtune through 1 kohm onto the filter's C1 + C2
Vt    vts 0 pwl(0 {vt} 1 {vt})
Rt    vts vtune 1k
Cvt   vtune 0 34p

* the loop filter on vtune with the pump's output (the sspd's out) on its input; iso high
* (pump side open) but in the ripple runs, where Rt and Ricp only set the DC (1 Mohm: tens of
* microseconds on C1 + C2)
Xlf   vdd 0 icp vtune iso fpre fps0 fps1 fgear fref loop_filter
Visol isol 0 1
Biso  isos 0 v=v(isol)*v(vdd)
Riso  isos iso 1k
Vfpre fpre 0 0
Vfps0 fps0 0 0
Vfps1 fps1 0 0
Vfgr  fgear 0 0
* the window's reference at its top, 0.78 V at tt (the taps are off here)
Vfref fref 0 0.78

* logic outputs through 1 kohm; code levels (0 or 1) scaled to vdd
Vena  ena 0 1
Ben   ens 0 v=v(ena)*v(vdd)
Ren   ens en 1k
Vsel0 sel0 0 {c0}
Vsel1 sel1 0 {c1}
Vsel2 sel2 0 {c2}
Vsel3 sel3 0 {c3}
Vsel4 sel4 0 {c4}
Bcb0  cb0s 0 v=v(sel0)*v(vdd)
Bcb1  cb1s 0 v=v(sel1)*v(vdd)
Bcb2  cb2s 0 v=v(sel2)*v(vdd)
Bcb3  cb3s 0 v=v(sel3)*v(vdd)
Bcb4  cb4s 0 v=v(sel4)*v(vdd)
Rcb0  cb0s cb0 1k
Rcb1  cb1s cb1 1k
Rcb2  cb2s cb2 1k
Rcb3  cb3s cb3 1k
Rcb4  cb4s cb4 1k

* fine code 7; unit 7 at a level of vdd (0 out, 1 in)
Vfh   fhs 0 {vdd}
Rfh   fhs fh 1k
Vfl   fls 0 0
Rfl   fls fl 1k
Vf7l  f7l 0 0
Bf7   f7s 0 v=v(f7l)*v(vdd)
Rf7   f7s f7 1k

* oscillator
Xcoil tankp tankn 0 coil
Xvco  vddv 0 tankp tankn vtune en cb0 cb1 cb2 cb3 cb4
+     fh fh fh fh fh fh fh f7 fl fl fl fl fl fl fl ib_vco vco
* tank impedance probe (open in the transients)
Iac   tankp tankn dc 0 ac 1

* buffer, divider, and cml2cmos's and the lane driver's input gates
Xbuf  vdd 0 tankp tankn bufp bufn en ib_buf vco_buf
Xdiv  vdd 0 bufp bufn d2p d2n en ib_div cml_div2
Ccvp  d2p 0 3f
Ccvn  d2n 0 3f
Cdrp  bufp 0 25f
Cdrn  bufn 0 25f

* sampler and dummy: ref low, refb high, no pulse; out on the filter's level
Vref  refs 0 0
Rref  refs ref 1k
Vrefb refbs 0 {vdd}
Rrefb refbs refb 1k
Vlo   los 0 0
Rlo   los lo 1k
Xsspd vdd 0 tankp tankn ref refb lo lo en icp ib_ss sspd
Vicp  icps 0 0.6
Ricp  icps icp 10k

* kick: 1 pC across the tank at the start of every run, near its full swing
Ikick tankp tankn pulse(0 25m 0 10p 10p 30p 1)
.option method=trap noinit
.save v(tankp) v(tankn) i(vddv) v(vtune) v(xvco.w7) v(vdd) v(xvco.tail) v(icp)

.control
set noaskquit
* vectors that outlive the analyses live in the const plot: made before any analysis
let ftab = vector(18)
let fk = vector(3)
let fw = vector(9)
let ft = vector(3)
let it = 0
let k = 0
let ka = 0
let cv = 0
let bit = 0
let lo = 0
let hi = 31
let f60 = 0
let vt4 = 0
let x10 = 0
let x90 = 1
let rpv = 0
let fr = vector(2)
let ar = vector(2)
let vr = vector(2)
let rr = vector(2)
let ir = vector(2)

* table: coarse codes against vtune, fine code 7
foreach c 0 8 15 16 24 31
  let cv = $c
  let bit = cv - 2*floor(cv/2)
  alter vsel0 dc = $&bit
  let bit = floor(cv/2) - 2*floor(cv/4)
  alter vsel1 dc = $&bit
  let bit = floor(cv/4) - 2*floor(cv/8)
  alter vsel2 dc = $&bit
  let bit = floor(cv/8) - 2*floor(cv/16)
  alter vsel3 dc = $&bit
  let bit = floor(cv/16)
  alter vsel4 dc = $&bit
  foreach vl 25 60 95
    let vtv = $vl/100
    alter vt pwl = [ 0 $&vtv 1 $&vtv ]
    tran 5p 3n 0 5p
    let vd = v(tankp)-v(tankn)
    meas tran tp_c{$c}_v{$vl} trig vd val=0 td=1n rise=1 targ vd val=0 td=1n rise=7
    meas tran pp_c{$c}_v{$vl} pp vd from=1n to=3n
    meas tran id_c{$c}_v{$vl} avg i(vddv) from=1n to=3n
    let f = 6/tp_c{$c}_v{$vl}/1e9
    let vpk = pp_c{$c}_v{$vl}/4
    let ima = -id_c{$c}_v{$vl}*1000
    let ftab[it] = f
    let it = it + 1
    echo "f_ghz_cb{$c}_vt0{$vl} = $&f"
    echo "vpk_v_cb{$c}_vt0{$vl} = $&vpk"
    echo "i_ma_cb{$c}_vt0{$vl} = $&ima"
    destroy all
  end
end
let fhigh = ftab[0]
let flow = ftab[17]
let stepa = (ftab[1]-ftab[16])/31*1000
let step15 = (ftab[7]-ftab[10])*1000
let ovl = (ftab[9]-ftab[8])*1000/step15*100
let spn = (ftab[6]-ftab[8])*1000/step15
echo "f_high_ghz = $&fhigh"
echo "f_low_ghz = $&flow"
echo "step_avg_mhz = $&stepa"
echo "step_mhz_cb15 = $&step15"
echo "overlap_pct = $&ovl"
echo "span_steps = $&spn"

* the band of 4 GHz: largest code with f >= 4.000 GHz at vtune 0.6 (binary search)
let lo = 0
let hi = 31
alter vt pwl = [ 0 0.6 1 0.6 ]
let k = 0
repeat 5
  let cv = floor((lo+hi+1)/2)
  let bit = cv - 2*floor(cv/2)
  alter vsel0 dc = $&bit
  let bit = floor(cv/2) - 2*floor(cv/4)
  alter vsel1 dc = $&bit
  let bit = floor(cv/4) - 2*floor(cv/8)
  alter vsel2 dc = $&bit
  let bit = floor(cv/8) - 2*floor(cv/16)
  alter vsel3 dc = $&bit
  let bit = floor(cv/16)
  alter vsel4 dc = $&bit
  tran 5p 3n 0 5p
  let vd = v(tankp)-v(tankn)
  set ks = "$&k"
  meas tran tp_s{$ks} trig vd val=0 td=1n rise=1 targ vd val=0 td=1n rise=7
  let fs = 6/tp_s{$ks}/1e9
  set cs = "$&cv"
  echo "f_ghz_search_cb{$cs} = $&fs"
  if fs >= 4.0
    let lo = cv
  else
    let hi = cv - 1
  end
  let k = k + 1
  destroy all
end
let cv = lo
set cs = "$&cv"
echo "cb4g = $&cv"
let bit = cv - 2*floor(cv/2)
alter vsel0 dc = $&bit
let bit = floor(cv/2) - 2*floor(cv/4)
alter vsel1 dc = $&bit
let bit = floor(cv/4) - 2*floor(cv/8)
alter vsel2 dc = $&bit
let bit = floor(cv/8) - 2*floor(cv/16)
alter vsel3 dc = $&bit
let bit = floor(cv/16)
alter vsel4 dc = $&bit

* K_vco in that band and the vtune of 4.000 GHz there; amplitude and current at vtune 0.6
let k = 0
foreach vl 50 60 70
  let vtv = $vl/100
  alter vt pwl = [ 0 $&vtv 1 $&vtv ]
  tran 5p 3n 0 5p
  let vd = v(tankp)-v(tankn)
  meas tran tp_k{$vl} trig vd val=0 td=1n rise=1 targ vd val=0 td=1n rise=7
  meas tran pk_k{$vl} max v(tankp) from=1n to=3n
  meas tran id_k{$vl} avg i(vddv) from=1n to=3n
  let fk[k] = 6/tp_k{$vl}/1e9
  let fv = fk[k]
  echo "f_ghz_cb{$cs}_vt0{$vl} = $&fv"
  if k eq 1
    let apk = pk_k{$vl}
    let ima = -id_k{$vl}*1000
    echo "amp_pk_v = $&apk"
    echo "i_vco_ma = $&ima"
  end
  let k = k + 1
  destroy all
end
let kvco = (fk[0]-fk[2])/0.2*1000
echo "kvco_mhzv = $&kvco"
if fk[1] >= 4.0
  let vt4 = 0.6 + 0.1*(fk[1]-4.0)/(fk[1]-fk[2])
else
  let vt4 = 0.5 + 0.1*(fk[0]-4.0)/(fk[0]-fk[1])
end
echo "vt4g_v = $&vt4"
let f60 = fk[1]

* fine unit 7 with its control held at eighths of vdd, at vtune 0.6
alter vt pwl = [ 0 0.6 1 0.6 ]
let fw[0] = f60
let k = 1
foreach wl 125 250 375 500 625 750 875 1000
  let wv = $wl/1000
  alter vf7l dc = $&wv
  tran 5p 3n 0 5p
  let vd = v(tankp)-v(tankn)
  meas tran tp_w{$wl} trig vd val=0 td=1n rise=1 targ vd val=0 td=1n rise=7
  let fw[k] = 6/tp_w{$wl}/1e9
  let k = k + 1
  destroy all
end
alter vf7l dc = 0
let fine = (fw[0]-fw[8])*1000
let fine41 = fine*(4.1/f60)^3
echo "fine_mhz = $&fine"
echo "fine_mhz_at_4g1 = $&fine41"
let r = (fw[0]-fw)/(fw[0]-fw[8])
* control levels (share of vdd) at 10 % and 90 % of the step, linear between the eighths
let x10 = 0
let x90 = 1
let k = 0
repeat 8
  let ka = k + 1
  if (r[k] <= 0.1) & (r[ka] > 0.1)
    let x10 = 0.125*(k + (0.1-r[k])/(r[ka]-r[k]))
  end
  if (r[k] <= 0.9) & (r[ka] > 0.9)
    let x90 = 0.125*(k + (0.9-r[k])/(r[ka]-r[k]))
  end
  let k = k + 1
end
echo "fine_x10 = $&x10"
echo "fine_x90 = $&x90"

* the unit's well through its RC, VCO off, at ns steps: the control rises at 100 ns
alter vena dc = 0
alter vf7l pwl = [ 0 0 100e-9 0 100.1e-9 1 ]
tran 2n 12u 0 5n
let vdn = v(vdd)
let vdv = x10*vdn[0]
meas tran tw10 when v(xvco.w7)=$&vdv rise=1
let vdv = x90*vdn[0]
meas tran tw90 when v(xvco.w7)=$&vdv rise=1
let vdv = 0.632*vdn[0]
meas tran tw63 when v(xvco.w7)=$&vdv rise=1
let ramp = (tw90 - tw10)*1e9
let tau = (tw63 - 100.05e-9)*1e9
echo "ramp_ns = $&ramp"
echo "ctrl_tau_ns = $&tau"
destroy all
alter vf7l pwl = [ 0 0 1 0 ]
alter vt pwl = [ 0 0.6 1 0.6 ]

* start-up: R_p of the loaded tank with the VCO off, and gm of one pair device at the balanced point
ac lin 241 3.3G 4.7G
let zd = mag(v(tankp)-v(tankn))
meas ac rpd max zd
let rpv = rpd
echo "rp_ohm = $&rpv"
destroy all
alter vena dc = 1
op
let gmp = @n.xvco.xmpp.nsg13_lv_pmos[gm]
let gms = gmp*1000
let sux = gmp*rpv/2
echo "gm_ms = $&gms"
echo "startup_x = $&sux"
destroy all

* vtune ripple: vtune on the loop filter alone (R + C1, C2) against vtune held by 1 nF, the
* 4 GHz codes at vtune 0.6 V, fine code 7; 40 ns each, read over the last 10 ns (the last
* 1 ns, four cycles, for the ripple peak to peak)
alter visol dc = 0
alter rt = 1e6
alter ricp = 1e6
let k = 0
foreach cv 1e-15 1e-9
  alter cvt = $cv
  tran 5p 40n 0 5p
  let vd = v(tankp)-v(tankn)
  set ks = "$&k"
  meas tran tp_r{$ks} trig vd val=0 td=30n rise=1 targ vd val=0 td=30n rise=37
  meas tran pk_r{$ks} max v(tankp) from=30n to=40n
  meas tran va_r{$ks} avg v(vtune) from=30n to=40n
  meas tran vp_r{$ks} pp v(vtune) from=39n to=40n
  meas tran ip_r{$ks} pp v(icp) from=39n to=40n
  let fr[k] = 36/tp_r{$ks}
  let ar[k] = pk_r{$ks}
  let vr[k] = va_r{$ks}
  let rr[k] = vp_r{$ks}
  let ir[k] = ip_r{$ks}
  let k = k + 1
  destroy all
end
alter cvt = 34p
alter rt = 1k
alter ricp = 10k
alter visol dc = 1
let rip = rr[0]*1000
let riph = rr[1]*1000
let ripi = ir[0]*1000
let ff = fr[0]/1e9
let fh = fr[1]/1e9
let af = ar[0]
let ah = ar[1]
* the shift at equal mean vtune: the filter's run moved vtune by dv, worth K_vco dv
let dvm = (vr[0]-vr[1])*1000
let fsh = (fr[0] - fr[1] + kvco*1e6*(vr[0]-vr[1]))/fr[1]*1e6
let ash = (ar[0]-ar[1])*1000
echo "vtune_ripple_mv = $&rip"
echo "vtune_ripple_held_mv = $&riph"
echo "pump_ripple_mv = $&ripi"
echo "f_filter_ghz = $&ff"
echo "f_held_ghz = $&fh"
echo "amp_filter_v = $&af"
echo "amp_held_v = $&ah"
echo "vtune_mean_shift_mv = $&dvm"
echo "f_ripple_shift_ppm = $&fsh"
echo "amp_ripple_shift_mv = $&ash"

* tank coefficient at the 4 GHz codes, vtune 0.6, fine code 7
let k = 0
foreach tc -40 27 125
  option temp=$tc
  tran 5p 3n 0 5p
  let vd = v(tankp)-v(tankn)
  set ks = "$&k"
  meas tran tp_t{$ks} trig vd val=0 td=1n rise=1 targ vd val=0 td=1n rise=7
  let ft[k] = 6/tp_t{$ks}/1e9
  let k = k + 1
  destroy all
end
let ft0 = ft[0]
let ft1 = ft[1]
let ft2 = ft[2]
echo "f_ghz_tm40 = $&ft0"
echo "f_ghz_t27 = $&ft1"
echo "f_ghz_t125 = $&ft2"
let tcm = (ft[2]-ft[0])/165*1000
echo "tc_mhzc = $&tcm"
.endc
.end
