* VCO's start after en on its real loads and bias
* en rises at ten from standby's operating point; the run to tstop at tmax a step at most writes
* the tank, the tail's current and gate, and the supply current of the VCO alone (vco_start_TAG.raw);
* then the gate filter's pole, ib_vco to the tail's gate, with the VCO running
.include ../netlist/bias.sp
.include ../netlist/coil.sp
.include ../netlist/vco.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/sspd.sp

.param vt=0.6 fine=7 fx=0 c0=0 c1=0 c2=0 c3=0 c4=0 ten=10n tstop=250n tmax=5p tag=1
.csparam ten={ten}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tag={tag}
.csparam vdd={vdd}

Vdd   vdd 0 {vdd}
* the VCO on a supply of its own, so that its current reads alone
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

* vtune through 1 kohm onto the filter's C1 + C2, so that it holds as the tank starts
Vt    vts 0 {vt}
Rt    vts vtune 1k
Cvt   vtune 0 34p

* en from standby: low at the operating point, rising at ten in 50 ps, as a logic output
Ven   ens 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
* the gate filter's probe: open but in the ac run
Iac   0 ib_vco dc 0 ac 0
Ren   ens en 1k
* logic outputs through 1 kohm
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

* fine code: the first fine units in, the next at fx of vdd
Vfb0  fbs0 0 {fine>0 ? vdd : (fine==0 ? fx*vdd : 0)}
Vfb1  fbs1 0 {fine>1 ? vdd : (fine==1 ? fx*vdd : 0)}
Vfb2  fbs2 0 {fine>2 ? vdd : (fine==2 ? fx*vdd : 0)}
Vfb3  fbs3 0 {fine>3 ? vdd : (fine==3 ? fx*vdd : 0)}
Vfb4  fbs4 0 {fine>4 ? vdd : (fine==4 ? fx*vdd : 0)}
Vfb5  fbs5 0 {fine>5 ? vdd : (fine==5 ? fx*vdd : 0)}
Vfb6  fbs6 0 {fine>6 ? vdd : (fine==6 ? fx*vdd : 0)}
Vfb7  fbs7 0 {fine>7 ? vdd : (fine==7 ? fx*vdd : 0)}
Vfb8  fbs8 0 {fine>8 ? vdd : (fine==8 ? fx*vdd : 0)}
Vfb9  fbs9 0 {fine>9 ? vdd : (fine==9 ? fx*vdd : 0)}
Vfb10 fbs10 0 {fine>10 ? vdd : (fine==10 ? fx*vdd : 0)}
Vfb11 fbs11 0 {fine>11 ? vdd : (fine==11 ? fx*vdd : 0)}
Vfb12 fbs12 0 {fine>12 ? vdd : (fine==12 ? fx*vdd : 0)}
Vfb13 fbs13 0 {fine>13 ? vdd : (fine==13 ? fx*vdd : 0)}
Vfb14 fbs14 0 {fine>14 ? vdd : (fine==14 ? fx*vdd : 0)}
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
Xvco  vddv 0 tankp tankn vtune en cb0 cb1 cb2 cb3 cb4
+     fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 ib_vco vco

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

.option method=trap noinit noopiter
.save v(tankp) v(tankn) v(en) i(vddv) v(xvco.ngt) v(xvco.tail) v(xvco.td) v(ib_vco)
+     @n.xvco.xmtail.nsg13_lv_pmos[ids]

.control
set noaskquit
let tg = floor(tag + 0.5)
set tgs = "$&tg"
tran 5p $&tstop 0 $&tmax
let vd = v(tankp)-v(tankn)
let itail = @n.xvco.xmtail.nsg13_lv_pmos[ids]
meas tran t_en_s when v(en)=0.6 rise=1
let tst = ten - 1n
meas tran idd_standby_a avg i(vddv) from=1n to=$&tst
meas tran itail_standby_a avg itail from=1n to=$&tst
meas tran vgate_standby_v avg v(xvco.ngt) from=1n to=$&tst
set filetype=binary
write vco_start_{$tgs}.raw time vd v(tankp) itail v(xvco.ngt) v(xvco.tail) v(xvco.td) v(ib_vco) v(en) i(vddv)
destroy all
* the gate filter's pole with the VCO running: ib_vco to the tail's gate
alter ven pwl = [ 0 $&vdd 1 $&vdd ]
op
let vgate_run_v = v(xvco.ngt)
let vdiode_run_v = v(ib_vco)
let itail_run_a = @n.xvco.xmtail.nsg13_lv_pmos[ids]
print vgate_run_v vdiode_run_v itail_run_a
destroy all
alter iac ac = 1
ac dec 20 100 100meg
let hg = mag(v(xvco.ngt)/v(ib_vco))
let h0 = hg[0]
let h3 = h0/sqrt(2)
meas ac gate_pole_hz when hg=$&h3 fall=1
echo "ran = 1"
.endc
.end
