* VCO frequency through one fine-unit switch
.include ../netlist/bias.sp
.include ../netlist/coil.sp
.include ../netlist/vco.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/sspd.sp
.param c0=0 c1=1 c2=1 c3=1 c4=0 vt=0.7 tsw=50n tstop=5u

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

* vtune through 1 kohm onto the filter's C1 + C2
Vt    vts 0 {vt}
Rt    vts vtune 1k
Cvt   vtune 0 34p

* logic outputs through 1 kohm: the 4 GHz codes of tt, fine code 7, unit 7 rising at tsw
Ven   ens 0 {vdd}
Ren   ens en 1k
Vcb0  cb0s 0 {c0*vdd}
Vcb1  cb1s 0 {c1*vdd}
Vcb2  cb2s 0 {c2*vdd}
Vcb3  cb3s 0 {c3*vdd}
Vcb4  cb4s 0 {c4*vdd}
Rcb0  cb0s cb0 1k
Rcb1  cb1s cb1 1k
Rcb2  cb2s cb2 1k
Rcb3  cb3s cb3 1k
Rcb4  cb4s cb4 1k
Vfh   fhs 0 {vdd}
Rfh   fhs fh 1k
Vfl   fls 0 0
Rfl   fls fl 1k
Vf7   f7s 0 pwl(0 0 {tsw} 0 {tsw+100p} {vdd})
Rf7   f7s f7 1k

* oscillator
Xcoil tankp tankn 0 coil
Xvco  vdd 0 tankp tankn vtune en cb0 cb1 cb2 cb3 cb4
+     fh fh fh fh fh fh fh f7 fl fl fl fl fl fl fl ib_vco vco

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

* kick
Ikick tankp tankn pulse(0 25m 0 10p 10p 30p 1)
.option method=trap reltol=1e-3
.save v(tankp) v(tankn) v(xvco.w7)
.tran 5p {tstop} 0 5p
.end
