* vco.sp: bench of the VCO with its coil, tank loads and bias as in the loop
* The VCO (netlist/vco.sp) on its coil (netlist/coil.sp); ib from a 100 uA sink with 200 kohm
* beside it (the bias mirror's output resistance); vtune from a source through 10 kohm (the
* loop filter's output impedance); logic inputs through 1 kohm (a kit cell's output);
* the tank loaded with vco_buf's coupling caps (40 fF cmim a side) and the sspd's main and
* dummy (2 x 15 fF cmim a side). Start-up by a 100 mV differential kick (.ic).
* Each point is a 20 ns transient at a 2 ps step: f from 30 rising crossings of
* v(outp)-v(outn) after 10 ns, amplitude (peak differential) and supply current after 12 ns.
* Prints, at the corner sim.py sets (names listed so that sim.py reports them):
*   table, fine code 7 (fb0..fb6 = 1), coarse code C, vtune VVV/100 V: f (GHz), peak
*   differential amplitude (V) and supply current (mA):
*   f_ghz_cb0_vt025 f_ghz_cb0_vt060 f_ghz_cb0_vt095 f_ghz_cb8_vt025 f_ghz_cb8_vt060
*   f_ghz_cb8_vt095 f_ghz_cb15_vt025 f_ghz_cb15_vt060 f_ghz_cb15_vt095 f_ghz_cb16_vt025
*   f_ghz_cb16_vt060 f_ghz_cb16_vt095 f_ghz_cb24_vt025 f_ghz_cb24_vt060 f_ghz_cb24_vt095
*   f_ghz_cb31_vt025 f_ghz_cb31_vt060 f_ghz_cb31_vt095
*   vpk_v_cb0_vt025 vpk_v_cb0_vt060 vpk_v_cb0_vt095 vpk_v_cb8_vt025 vpk_v_cb8_vt060
*   vpk_v_cb8_vt095 vpk_v_cb15_vt025 vpk_v_cb15_vt060 vpk_v_cb15_vt095 vpk_v_cb16_vt025
*   vpk_v_cb16_vt060 vpk_v_cb16_vt095 vpk_v_cb24_vt025 vpk_v_cb24_vt060 vpk_v_cb24_vt095
*   vpk_v_cb31_vt025 vpk_v_cb31_vt060 vpk_v_cb31_vt095
*   i_ma_cb0_vt025 i_ma_cb0_vt060 i_ma_cb0_vt095 i_ma_cb8_vt025 i_ma_cb8_vt060
*   i_ma_cb8_vt095 i_ma_cb15_vt025 i_ma_cb15_vt060 i_ma_cb15_vt095 i_ma_cb16_vt025
*   i_ma_cb16_vt060 i_ma_cb16_vt095 i_ma_cb24_vt025 i_ma_cb24_vt060 i_ma_cb24_vt095
*   i_ma_cb31_vt025 i_ma_cb31_vt060 i_ma_cb31_vt095
*   step_avg_mhz        mean band step at vtune 0.6 over codes 0..31
*   step_mhz_cb15       step 15 -> 16 at vtune 0.6 (the MSB transition, the worst DNL)
*   overlap_pct         band 16 over band 15: (f(16,0.25) - f(15,0.95)) / step, in %
*   span_steps          band 15's vtune span over its step
*   cb4g vt4g_v         band (largest code with f >= 4 GHz at vtune 0.6) and the vtune that
*                       gives 4.000 GHz in it (linear between the 0.5/0.6/0.7 points)
*   kvco_mhzv           K_vco in that band over vtune 0.5..0.7
*   fine_mhz            step of fine unit fb7 there (code 7 -> 8), at vtune 0.6
*   fine_frac_w025 fine_frac_w050 fine_frac_w075: part of that step at well 0.25/0.5/0.75 vdd
*   ramp_ns             10..90 % of the unit's capacitance step after fb7 rises: the well
*                       node's transient through its RC (VCO off; the RC is 1e4 times slower
*                       than the tank) read through f at the well voltages above
*   cvt_pf              capacitance the VCO puts on vtune (VCO off, from a 50 mV step)
*   rp_ohm              the tank's differential parallel resistance, VCO off, at the 4 GHz codes
*   gm_ms startup_x     gm of one pair device at the balanced DC point, and gm*R_p/2 (>= 3)
*   f_ghz_tm40 f_ghz_t27 f_ghz_t125 tc_mhzc: f at -40, 27, 125 C at the 4 GHz codes and
*                       vtune 0.6, and (f(125) - f(-40))/165 in MHz/C
* Run: python3 bench/sim.py bench/vco.sp --corner tt --out /work/runs/vco/tt

.include ../netlist/coil.sp
.include ../netlist/vco.sp

.param vt=0.6 c0=0 c1=0 c2=0 c3=0 c4=0 f7a=0 f7b=0 tfs=1 tvs=1 dvt=0 ena=1

Vdd   vdd 0 {vdd}
* Bias: the bias block's 100 uA sink, 200 kohm mirror output resistance beside it
Iib   ib 0 100u
Rib   ib 0 200k
* vtune through the filter's output impedance
Vt    vts 0 pwl(0 {vt} {tvs} {vt} {tvs+1n} {vt+dvt})
Rt    vts vtune 10k
* Logic inputs: CMOS levels through 1 kohm
Ven   ens 0 {vdd*ena}
Ren   ens en 1k
Vcb0  cb0s 0 {vdd*c0}
Rcb0  cb0s cb0 1k
Vcb1  cb1s 0 {vdd*c1}
Rcb1  cb1s cb1 1k
Vcb2  cb2s 0 {vdd*c2}
Rcb2  cb2s cb2 1k
Vcb3  cb3s 0 {vdd*c3}
Rcb3  cb3s cb3 1k
Vcb4  cb4s 0 {vdd*c4}
Rcb4  cb4s cb4 1k
* Fine code 7: fb0..fb6 high, fb8..fb14 low; fb7 is the unit under test (a real 100 ps edge)
Vfh   fhs 0 {vdd}
Rfh   fhs fh 1k
Vfl   fls 0 0
Rfl   fls fl 1k
Vf7   f7s 0 pwl(0 {vdd*f7a} {tfs} {vdd*f7a} {tfs+100p} {vdd*f7b})
Rf7   f7s f7 1k

Xcoil outp outn 0 coil
* AC probe of the tank impedance (open in the transients)
Iac   outp outn dc 0 ac 1
Xvco  vdd 0 outp outn vtune en cb0 cb1 cb2 cb3 cb4
+     fh fh fh fh fh fh fh f7 fl fl fl fl fl fl fl ib vco
* vco_buf coupling caps (40 fF a side) and sspd main + dummy (2 x 15 fF a side), as cmim
XCbp  outp 0 cap_cmim w=5.1u l=5.1u
XCbn  outn 0 cap_cmim w=5.1u l=5.1u
XCsp  outp 0 cap_cmim w=4.4u l=4.4u
XCsn  outn 0 cap_cmim w=4.4u l=4.4u

.ic v(outp)=0.05 v(outn)=-0.05
.option method=trap
.save v(outp) v(outn) i(vdd) v(vtune) v(xvco.w7)
.tran 2p 20n 0 2p

.control
set noaskquit
* results carried across analyses live in the const plot: made here, before any analysis
let ftab = vector(18)
let fk = vector(3)
let fw = vector(5)
let ft = vector(3)
let it = 0
let k = 0
let ka = 0
let cv = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let lo = 0
let hi = 31
let f60 = 0
let vt4 = 0
let x10 = 0
let x90 = 1
let rpv = 0
* ---------- one point: sets f, vpk, ima (uses the current alterparams)
* (the block below is repeated where a point is run; ngspice has no procedures)

* ---------- table: coarse codes x vtune, fine code 7
foreach c 0 8 15 16 24 31
  let cv = $c
  let b4 = floor(cv/16)
  let b3 = floor(cv/8) - 2*floor(cv/16)
  let b2 = floor(cv/4) - 2*floor(cv/8)
  let b1 = floor(cv/2) - 2*floor(cv/4)
  let b0 = cv - 2*floor(cv/2)
  foreach vl 25 60 95
    let vtv = $vl/100
    alterparam vt=$&vtv
    alterparam c0=$&b0
    alterparam c1=$&b1
    alterparam c2=$&b2
    alterparam c3=$&b3
    alterparam c4=$&b4
    reset
    tran 2p 20n 0 2p
    let vd = v(outp)-v(outn)
    meas tran tper trig vd val=0 td=10n rise=1 targ vd val=0 td=10n rise=31
    meas tran vpp pp vd from=12n to=20n
    meas tran idd avg i(vdd) from=12n to=20n
    let f = 30/tper/1e9
    let vpk = vpp/2
    let ima = -idd*1000
    let ftab[it] = f
    let it = it + 1
    echo "f_ghz_cb{$c}_vt0{$vl} = $&f"
    echo "vpk_v_cb{$c}_vt0{$vl} = $&vpk"
    echo "i_ma_cb{$c}_vt0{$vl} = $&ima"
    destroy all
  end
end

let stepa = (ftab[1]-ftab[16])/31*1000
let step15 = (ftab[7]-ftab[10])*1000
let ovl = (ftab[9]-ftab[8])*1000/step15*100
let spn = (ftab[6]-ftab[8])*1000/step15
echo "step_avg_mhz = $&stepa"
echo "step_mhz_cb15 = $&step15"
echo "overlap_pct = $&ovl"
echo "span_steps = $&spn"

* ---------- the band of 4 GHz: largest code with f >= 4.000 GHz at vtune 0.6 (binary search)
let lo = 0
let hi = 31
alterparam vt=0.6
repeat 5
  let cv = floor((lo+hi+1)/2)
  let b4 = floor(cv/16)
  let b3 = floor(cv/8) - 2*floor(cv/16)
  let b2 = floor(cv/4) - 2*floor(cv/8)
  let b1 = floor(cv/2) - 2*floor(cv/4)
  let b0 = cv - 2*floor(cv/2)
  alterparam c0=$&b0
  alterparam c1=$&b1
  alterparam c2=$&b2
  alterparam c3=$&b3
  alterparam c4=$&b4
  reset
  tran 2p 20n 0 2p
  let vd = v(outp)-v(outn)
  meas tran tper trig vd val=0 td=10n rise=1 targ vd val=0 td=10n rise=31
  let fs = 30/tper/1e9
  set cs = "$&cv"
  echo "f_ghz_search_cb{$cs} = $&fs"
  if fs >= 4.0
    let lo = cv
  else
    let hi = cv - 1
  end
  destroy all
end
let cv = lo
set cs = "$&cv"
echo "cb4g = $&cv"
let b4 = floor(cv/16)
let b3 = floor(cv/8) - 2*floor(cv/16)
let b2 = floor(cv/4) - 2*floor(cv/8)
let b1 = floor(cv/2) - 2*floor(cv/4)
let b0 = cv - 2*floor(cv/2)
alterparam c0=$&b0
alterparam c1=$&b1
alterparam c2=$&b2
alterparam c3=$&b3
alterparam c4=$&b4

* ---------- K_vco and the vtune of 4.000 GHz in that band
let k = 0
foreach vl 50 60 70
  let vtv = $vl/100
  alterparam vt=$&vtv
  reset
  tran 2p 20n 0 2p
  let vd = v(outp)-v(outn)
  meas tran tper trig vd val=0 td=10n rise=1 targ vd val=0 td=10n rise=31
  let fk[k] = 30/tper/1e9
  let fv = fk[k]
  echo "f_ghz_cb{$cs}_vt0{$vl} = $&fv"
  let k = k + 1
  destroy all
end
let kvco = (fk[0]-fk[2])/0.2*1000
echo "kvco_mhzv = $&kvco"
* vtune for 4.000 GHz: linear in the bracketing half of 0.5..0.7 (beyond: the end slope)
if fk[1] >= 4.0
  let vt4 = 0.6 + 0.1*(fk[1]-4.0)/(fk[1]-fk[2])
else
  let vt4 = 0.5 + 0.1*(fk[0]-4.0)/(fk[0]-fk[1])
end
echo "vt4g_v = $&vt4"
let f60 = fk[1]

* ---------- fine unit fb7: f with the unit's well held at 0.3, 0.6, 0.9 V and at vdd
alterparam vt=0.6
let fw[0] = f60
let k = 1
foreach wl 25 50 75 100
  let wv = $wl/100
  alterparam f7a=$&wv
  alterparam f7b=$&wv
  reset
  tran 2p 20n 0 2p
  let vd = v(outp)-v(outn)
  meas tran tper trig vd val=0 td=10n rise=1 targ vd val=0 td=10n rise=31
  let fw[k] = 30/tper/1e9
  let k = k + 1
  destroy all
end
let fine = (fw[0]-fw[4])*1000
echo "fine_mhz = $&fine"
let r = (fw[0]-fw)/(fw[0]-fw[4])
let r1 = r[1]
let r2 = r[2]
let r3 = r[3]
echo "fine_frac_w025 = $&r1"
echo "fine_frac_w050 = $&r2"
echo "fine_frac_w075 = $&r3"
* well voltages (fraction of vdd) at 10 % and 90 % of the step, linear between the points
let x10 = 0
let x90 = 1
let k = 0
repeat 4
  let ka = k + 1
  if (r[k] <= 0.1) & (r[ka] > 0.1)
    let x10 = 0.25*(k + (0.1-r[k])/(r[ka]-r[k]))
  end
  if (r[k] <= 0.9) & (r[ka] > 0.9)
    let x90 = 0.25*(k + (0.9-r[k])/(r[ka]-r[k]))
  end
  let k = k + 1
end
* the well node's transient through its RC, VCO off (the RC is 4 orders slower than the tank):
* fb7 steps 0 -> vdd at 100 ns; vtune steps by 50 mV at 4 us for the vtune load
alterparam f7a=0
alterparam f7b=1
alterparam tfs=100n
alterparam tvs=4u
alterparam dvt=0.05
alterparam ena=0
reset
tran 1n 4.5u 0 5n
let vdv = x10*1.2
meas tran tw10 when v(xvco.w7)=$&vdv rise=1
let vdv = x90*1.2
meas tran tw90 when v(xvco.w7)=$&vdv rise=1
let ramp = (tw90 - tw10)*1e9
echo "ramp_ns = $&ramp"
meas tran tv63 when v(vtune)=0.6316 rise=1 td=4u
let cvt = (tv63 - 4.001u)/10k*1e12
echo "cvt_pf = $&cvt"
destroy all
alterparam tfs=1
alterparam tvs=1
alterparam dvt=0
alterparam ena=1
alterparam f7b=0

* ---------- start-up: R_p of the tank (VCO off, AC current into it) and the pair's gm
alterparam ena=0
reset
ac lin 221 3.4G 4.6G
let zd = mag(v(outp)-v(outn))
meas ac rpd max zd
let rpv = rpd
echo "rp_ohm = $&rpv"
destroy all
alterparam ena=1
reset
op
let gmp = @n.xvco.xmpp.nsg13_lv_pmos[gm]
let gms = gmp*1000
let sux = gmp*rpv/2
echo "gm_ms = $&gms"
echo "startup_x = $&sux"
destroy all

* ---------- tank coefficient at the 4 GHz codes, vtune 0.6
let k = 0
foreach tc -40 27 125
  reset
  option temp=$tc
  tran 2p 20n 0 2p
  let vd = v(outp)-v(outn)
  meas tran tper trig vd val=0 td=10n rise=1 targ vd val=0 td=10n rise=31
  let ft[k] = 30/tper/1e9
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
