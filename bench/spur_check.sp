* Reference spur on transistors: the spur bench with the VCO and its coil
.include ../netlist/bias.sp
.include ../netlist/coil.sp
.include ../netlist/vco.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/cml2cmos.sp
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp
.include ../netlist/loop_filter.sp

* vlock   vtune and C1's node at the start (the oscillator at 16 x fref there)
* tref    the reference's first rising edge
* isov    vdd opens the pump side (the alignment run), 0 closes the loop
* fine, c0..c4  the fine code and the band's bits
.param vlock=0.6 tref=6n isov=0 tstop=40n tmax=5p fref=250e6 fine=7 c0=0 c1=0 c2=0 c3=0 c4=0

Vdd   vdd 0 {vdd}

* bias, pd low from a logic output
Vpd   pds 0 0
Rpd   pds pd 1k
Xbias vdd 0 pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
* the other consumers' input diodes
XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll ib_fll ib_fll 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cvptat vptat 0 10f

* reference: CMOS edges of 60 ps from a 50 ohm source, low until tref
Vref  refsrc 0 pulse(0 {vdd} {tref-30p} 60p 60p {0.5/fref-60p} {1/fref})
Rref  refsrc refin 50

* logic outputs through 1 kohm: en high; gear, preset and the taps low
Vhigh highs 0 {vdd}
Vlow  lows 0 0
Ren   highs en 1k
Rgear lows gear 1k
Rpre  lows preset 1k
Rps0  lows psel0 1k
Rps1  lows psel1 1k
Viso  isos 0 {isov}
Riso  isos iso 1k

* band and fine code through 1 kohm: the first fine units in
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

* oscillator: the VCO on its coil, kicked to start
Xcoil tankp tankn 0 coil
Xvco  vdd 0 tankp tankn vtune en cb0 cb1 cb2 cb3 cb4
+     fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 ib_vco vco
Ikick tankp tankn pulse(0 25m 0 10p 10p 30p 1)

* the tank's loads as in the PLL: vco_buf into cml_div2 and the lane driver's input gates
Xbuf  vdd 0 tankp tankn bufp bufn en ib_buf vco_buf
Xdiv  vdd 0 bufp bufn d2p d2n en ib_div cml_div2
Cdrp  bufp 0 25f
Cdrn  bufn 0 25f
Xc2c  vdd 0 d2p d2n clk2g en ib_cvt cml2cmos
* the /8's first stage: 4.8 um of gate on clk2g
Cd8   clk2g 0 5f

* sub-sampling path
Xrbuf vdd 0 refin en clk2g ref refb pulse refd ref_buf
* refd into the pfd and the clk_log /4
Crefd refd 0 8f
Xsspd vdd 0 tankp tankn ref refb pulse gear en icp ib_ss sspd
Xlf   vdd 0 icp vtune iso preset psel0 psel1 gear vref loop_filter
* the window's reference, V_hi's 0.73 V through 10 kohm (the taps are off)
Vvref vrefs 0 0.73
Rvref vrefs vref 10k

.ic v(vtune)={vlock} v(xlf.xc1)={vlock}
* straight to gmin stepping, as the VCO's own benches
.option method=trap reltol=1e-3 noinit noopiter
.save v(refin) v(ref) v(tankp) v(tankn) v(vtune) v(xlf.xc1) v(pulse) v(xsspd.hp) v(xsspd.hn)
.tran 1p {tstop} 0 {tmax}
.end
