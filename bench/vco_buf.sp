* VCO buffer bench: on the real tank, and on a sine for its input C
.include ../netlist/bias.sp
.include ../netlist/coil.sp
.include ../netlist/vco.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/lane_driver.sp
.option method=trap
* the buffers on supplies of their own, so that their currents read alone
Vdd  vdd  0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddl vddl 0 {vdd}
Vens ens  0 {vdd}
Ren  ens  en 1k
Vpd  pds  0 0
Rpd  pds  pd 1k

*** part 1: the real tank, coarse code 16, fine code 7, vtune 0.6 V
Xbias vddl 0 pd vptat ibv ib ibd icvt ibl iss ifll icmp bias
XLcvt icvt icvt 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLss  iss  iss  0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll ifll ifll 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLcmp icmp icmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cvpt  vptat 0 10f
Vvts vts 0 0.6
Rvt  vts vtune 1k
Vfhs fhs 0 {vdd}
Rfh  fhs fh 1k
Vfls fls 0 0
Rfl  fls fl 1k
Xcoil tankp tankn 0 coil
Xvco vddl 0 tankp tankn vtune en fl fl fl fl fh
+ fh fh fh fh fh fh fh fl fl fl fl fl fl fl fl ibv vco
* sspd main and dummy coupling caps, 2 x 15 fF a side
XCsp tankp 0 cap_cmim w=4.4u l=4.4u
XCsn tankn 0 cap_cmim w=4.4u l=4.4u
XDUT vdd 0 tankp tankn bufp bufn en ib vco_buf
Xdiv vddl 0 bufp bufn d2p d2n en ibd cml_div2
* cml2cmos input gates, 3 fF a side
Cc2_p d2p 0 3f
Cc2_n d2n 0 3f
* lane driver on the lane
Xdrv vddl 0 bufp bufn lanep lanen en ibl lane_driver
Cpad_p lanep 0 0.2p
Cpad_n lanen 0 0.2p
Tl_p lanep 0 farp 0 z0=50 td=50p
Tl_n lanen 0 farn 0 z0=50 td=50p
Cfar_p farp 0 0.3p
Cfar_n farn 0 0.3p
Rfar farp farn 100
* kick
Ikick tankp tankn pulse(0 25m 0 10p 10p 30p 1)

*** part 2: 4 GHz sine, 0.5 V peak a side through 100 ohm, for the input C
Xbias2 vddl 0 pd vptat2 ibv2 ib2 ibd2 icvt2 ibl2 iss2 ifll2 icmp2 bias
XLvco2 ibv2 ibv2 vddl vddl sg13_lv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XLcvt2 icvt2 icvt2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLss2  iss2  iss2  0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLfll2 ifll2 ifll2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLcmp2 icmp2 icmp2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cvpt2  vptat2 0 10f
Vsp sp 0 sin(0 0.5 4g 0 0 0)
Vsn sn 0 sin(0 0.5 4g 0 0 180)
Rsp sp sinp 100
Rsn sn sinn 100
XDUT2 vdd2 0 sinp sinn bufp2 bufn2 en ib2 vco_buf
Xdiv2 vddl 0 bufp2 bufn2 d2p2 d2n2 en ibd2 cml_div2
Cc2_p2 d2p2 0 3f
Cc2_n2 d2n2 0 3f
Xdrv2 vddl 0 bufp2 bufn2 lanep2 lanen2 en ibl2 lane_driver
Cpad_p2 lanep2 0 0.2p
Cpad_n2 lanen2 0 0.2p
Tl_p2 lanep2 0 farp2 0 z0=50 td=50p
Tl_n2 lanen2 0 farn2 0 z0=50 td=50p
Cfar_p2 farp2 0 0.3p
Cfar_n2 farn2 0 0.3p
Rfar2 farp2 farn2 100

.tran 2p 20n
* part 1, settled (12..20 ns)
.meas tran tk_r1 when v(tankp)=v(tankn) rise=20
.meas tran tk_r2 when v(tankp)=v(tankn) rise=60
.meas tran ftank_ghz param='40/(tk_r2-tk_r1)/1e9'
.meas tran vtank_hi_v max v(tankp) from=12n to=20n
.meas tran vtank_lo_v min v(tankp) from=12n to=20n
.meas tran vtank_pk_v param='(vtank_hi_v-vtank_lo_v)/2'
.meas tran vbuf_hi_v   max v(bufp) from=12n to=20n
.meas tran vbuf_lo_v   min v(bufp) from=12n to=20n
.meas tran vbuf_pk_v   param='(vbuf_hi_v-vbuf_lo_v)/2'
.meas tran vbuf_diffpk_v max par('v(bufp)-v(bufn)') from=12n to=20n
.meas tran vbuf_cm_v   avg par('(v(bufp)+v(bufn))/2') from=12n to=20n
.meas tran vbuf_cmdrop_v param='vdd-vbuf_cm_v'
.meas tran ibuf_a      avg i(Vdd) from=12n to=20n
.meas tran i_buf_ma    param='-ibuf_a*1e3'
.meas tran td_r1 when v(d2p)=v(d2n) rise=10
.meas tran td_r2 when v(d2p)=v(d2n) rise=30
.meas tran f_d2_ghz param='20/(td_r2-td_r1)/1e9'
* part 2; the 20 kohm bias shunt adds under 10 % of in-phase current
.meas tran vs_hi_v   max v(bufp2) from=12n to=20n
.meas tran vs_lo_v   min v(bufp2) from=12n to=20n
.meas tran vbuf4g_pk_v param='(vs_hi_v-vs_lo_v)/2'
.meas tran vbuf4g_cm_v avg par('(v(bufp2)+v(bufn2))/2') from=12n to=20n
.meas tran ibuf2_a   avg i(Vdd2) from=12n to=20n
.meas tran i_buf4g_ma param='-ibuf2_a*1e3'
.meas tran vin_pk_v  max v(sinp) from=12n to=20n
.meas tran iin_pk_a  max par('(v(sp)-v(sinp))/100') from=12n to=20n
.meas tran cin_ff    param='iin_pk_a/(2*3.14159265*4e9*vin_pk_v)*1e15'
.end
