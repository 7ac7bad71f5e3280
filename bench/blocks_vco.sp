* VCO tuning sweeps on its real loads, bias and loop filter
.include ../netlist/bias.sp
.include ../netlist/coil.sp
.include ../netlist/vco.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/sspd.sp
.include ../netlist/loop_filter.sp

* one sweep (leg) a band: vtune held at va for thold while the tank starts, then ramped
* straight to vb in tramp; up legs for the bands in upmask (bit b = band b), down legs (vb to
* va) for those in dnmask; each leg writes vco_sweep_TAG_bB_d0.raw (up) or _d1.raw (down)
.param fine=7 tag=0 upmask=65536 dnmask=0 va=0.14 vb=1.08 thold=2.225n tramp=4.7n
* the ramp's sources: vtune's through rt onto C2 and the varactors' channels (cramp), C1's
* through rc1 onto C1
.param rt=250 cramp=2.2p rc1=50 c1=31p
.csparam tag={tag}
.csparam upmask={upmask}
.csparam dnmask={dnmask}
.csparam va={va}
.csparam vb={vb}
.csparam thold={thold}
.csparam tramp={tramp}
.csparam rc={rt*cramp}
.csparam rcc={rc1*c1}

Vdd   vdd 0 {vdd}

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

* vtune on the loop filter as in lock (iso, preset and gear low, the pump's output on its
* input), so that the tank's second harmonic on the varactors' wells sees C2 as in the loop;
* the sweep's source through 250 ohm, which leaves C2 the node's impedance at 8 GHz, and a
* second source on C1 (xlf.xc1), which the ramp would outrun by far (R x C1 = 265 ns): on a
* down leg the gear switch's diffusions on C1 would forward-bias its well on vtune. Each
* source leads the ramp by its rate x R x C, so that vtune ramps about straight
Vt    vts 0 pwl(0 {va} 1 {va})
Rt    vts vtune {rt}
Xlf   vdd 0 icp vtune lo lo lo lo lo vref loop_filter
Vc1   vc1s 0 pwl(0 {va} 1 {va})
Rc1   vc1s xlf.xc1 {rc1}
* the window's reference at its top, 0.78 V at tt (the taps are off here)
Vvref vrefs 0 0.78
Rvref vrefs vref 1k

* logic outputs through 1 kohm
Ven   ens 0 {vdd}
Ren   ens en 1k
* code levels (0 or 1) scaled to vdd
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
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

* fine code: the first fine units in
Vfb0  fbs0 0 {fine>0 ? vdd : 0}
Vfb1  fbs1 0 {fine>1 ? vdd : 0}
Vfb2  fbs2 0 {fine>2 ? vdd : 0}
Vfb3  fbs3 0 {fine>3 ? vdd : 0}
Vfb4  fbs4 0 {fine>4 ? vdd : 0}
Vfb5  fbs5 0 {fine>5 ? vdd : 0}
Vfb6  fbs6 0 {fine>6 ? vdd : 0}
Vfb7  fbs7 0 {fine>7 ? vdd : 0}
Vfb8  fbs8 0 {fine>8 ? vdd : 0}
Vfb9  fbs9 0 {fine>9 ? vdd : 0}
Vfb10 fbs10 0 {fine>10 ? vdd : 0}
Vfb11 fbs11 0 {fine>11 ? vdd : 0}
Vfb12 fbs12 0 {fine>12 ? vdd : 0}
Vfb13 fbs13 0 {fine>13 ? vdd : 0}
Vfb14 fbs14 0 {fine>14 ? vdd : 0}
Rfb0  fbs0 fb0 1k
Rfb1  fbs1 fb1 1k
Rfb2  fbs2 fb2 1k
Rfb3  fbs3 fb3 1k
Rfb4  fbs4 fb4 1k
Rfb5  fbs5 fb5 1k
Rfb6  fbs6 fb6 1k
Rfb7  fbs7 fb7 1k
Rfb8  fbs8 fb8 1k
Rfb9  fbs9 fb9 1k
Rfb10 fbs10 fb10 1k
Rfb11 fbs11 fb11 1k
Rfb12 fbs12 fb12 1k
Rfb13 fbs13 fb13 1k
Rfb14 fbs14 fb14 1k

* oscillator
Xcoil tankp tankn 0 coil
Xvco  vdd 0 tankp tankn vtune en cb0 cb1 cb2 cb3 cb4
+     fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 ib_vco vco

* buffer, divider, and cml2cmos's and the lane driver's input gates
Xbuf  vdd 0 tankp tankn bufp bufn en ib_buf vco_buf
Xdiv  vdd 0 bufp bufn d2p d2n en ib_div cml_div2
Ccvp  d2p 0 3f
Ccvn  d2n 0 3f
Cdrp  bufp 0 25f
Cdrn  bufn 0 25f

* sampler and dummy: ref low, refb high, no pulse; out on the filter's input
Vref  refs 0 0
Rref  refs ref 1k
Vrefb refbs 0 {vdd}
Rrefb refbs refb 1k
Vlo   los 0 0
Rlo   los lo 1k
Xsspd vdd 0 tankp tankn ref refb lo lo en icp ib_ss sspd

* kick: 1 pC across the tank at the start of every run, near its full swing
Ikick tankp tankn pulse(0 25m 0 10p 10p 30p 1)
* straight to gmin stepping: plain Newton fails here after its 100 iterations
.option method=trap noinit noopiter
* the varactors' AC-coupled gates and their bias: the ramp moves them through 10 kohm
.save v(tankp) v(tankn) v(vtune) v(xvco.gbp) v(xvco.gbn) v(xvco.vb)

.control
set noaskquit
* the masks and tag to whole numbers: a parameter may arrive a few ulp off
let upm = floor(upmask + 0.5)
let dnm = floor(dnmask + 0.5)
let tg = floor(tag + 0.5)
set tgs = "$&tg"
let cv = 0
let bit = 0
let dir = 0
let v0 = 0
let v1 = 0
let lead = 0
let t1 = thold
let t1b = thold + 1e-12
let t2 = thold + tramp
let t2b = thold + tramp + 1e-12
let tstop = thold + tramp + 0.1e-9
* each leg from its own operating point: a code switched inside a run settles in about
* 100 ns (the bank's bottom plates move through 120 kohm)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  foreach d 0 1
    if $d eq 0
      let dir = floor(upm/2^cv) - 2*floor(upm/2^(cv+1))
      let v0 = va
      let v1 = vb
    else
      let dir = floor(dnm/2^cv) - 2*floor(dnm/2^(cv+1))
      let v0 = vb
      let v1 = va
    end
    if dir > 0.5
      let lead = (v1 - v0)/tramp*rc
      let s1 = v0 + lead
      let s2 = v1 + lead
      alter vt pwl = [ 0 $&v0 $&t1 $&v0 $&t1b $&s1 $&t2 $&s2 $&t2b $&v1 ]
      let leadc = (v1 - v0)/tramp*rcc
      let sc1 = v0 + leadc
      let sc2 = v1 + leadc
      alter vc1 pwl = [ 0 $&v0 $&t1 $&v0 $&t1b $&sc1 $&t2 $&sc2 $&t2b $&v1 ]
      tran 5p $&tstop 0 5p
      let vd = v(tankp)-v(tankn)
      let gate = (v(xvco.gbp)+v(xvco.gbn))/2
      write vco_sweep_{$tgs}_b{$c}_d{$d}.raw vd v(vtune) v(tankp) gate v(xvco.vb)
      echo "leg_b{$c}_d{$d} = 1"
      destroy all
    end
  end
end
.endc
.end
