* Verilog-A oscillator at one held vtune, on the VCO's real loads and bias
.include ../netlist/bias.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/sspd.sp

.param vt=0.6 fine=7 c0=0 c1=0 c2=0 c3=0 c4=0 tstop=6n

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

* vtune held: 10 ohm onto the filter's C1 + C2, as in the transistors' deck
Vt    vts 0 {vt}
Rt    vts vtune 10
Cvt   vtune 0 34p

* logic outputs through 1 kohm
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

* oscillator: the fitted phase model in the VCO's place, the VCO's bias diode on ib_vco
.param fit_fnom=4e9 fit_fa=4e9 fit_va=0.6 fit_k1=0 fit_k2=0 fit_k3=0 fit_k4=0 fit_k5=0 fit_k6=0
.param fit_amp=0.45 fit_vcm=0 fit_rs=125 fit_ct=0 fit_h0=0 fit_h1c=0 fit_h1s=0 fit_phi0=0
Nosc  tankp tankn vtune vosc_fit
.model vosc_fit vco_phase fnom={fit_fnom} fa={fit_fa} va={fit_va} k1={fit_k1} k2={fit_k2}
+ k3={fit_k3} k4={fit_k4} k5={fit_k5} k6={fit_k6} amp={fit_amp} vcm={fit_vcm} rs={fit_rs}
+ ct={fit_ct} h0={fit_h0} h1c={fit_h1c} h1s={fit_h1s} phi0={fit_phi0}
* the mirror diode's 0.76 V at 100 uA
Rib   vdd ib_vco 7.6k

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

* straight to gmin stepping: plain Newton fails here after its 100 iterations
.option method=trap noinit noopiter
.save v(tankp) v(tankn) v(vtune)
.tran 5p {tstop} 0 5p
.end
