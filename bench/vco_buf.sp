vco_buf bench: on the real VCO's tank, and on a 4 GHz sine through 100 ohm for its input C
* Part 1 (the loop's view): the real VCO (netlist/vco.sp) on its coil at a mid setting (coarse
* code 16, fine code 7, vtune 0.6 V: about 4 GHz at tt), the sspd's main and dummy coupling
* caps on the tank (2 x 15 fF cmim a side, as in bench/vco.sp); ib_vco a 100 uA sink.
* Part 2 (a second copy): a differential 4 GHz sine, 0 V common mode, 0.5 V peak a side, through
* 100 ohm a side (the tank's impedance at resonance); the current through the 100 ohm gives
* the input capacitance a side that the buffer adds to the tank (cin_ff, limit about 40 fF).
* Loads of each copy: the real cml_div2 (its outputs on 3 fF for cml2cmos's gates) and the real
* lane_driver on the plan's lane (0.2 pF pad, a 50 ohm line of 50 ps, 0.3 pF and 100 ohm
* differential at the far end). Every other ib: its nominal current with 200 kohm beside it (the
* bias mirror's output resistance). Prints the tank's frequency and peak, the buffer's output
* swing, common mode and supply current (its own vdd; ib comes from the loads' supply, as from
* bias), the divided frequency, and the input capacitance.
.include ../netlist/coil.sp
.include ../netlist/vco.sp
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/lane_driver.sp
.option method=trap
* iref: each block's bias current (50 uA at tt; --param iref=... for the bias block's spread,
* +43 % at 125 C and -23 % at -40 C); the VCO's sink scales with it.
.param iref=50u

Vdd  vdd  0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddl vddl 0 {vdd}
Ven  en   0 {vdd}

*** Part 1: the real tank
Vvt  vtune 0 0.6
Vfh  fh 0 {vdd}
Vfl  fl 0 0
Iibv ibv 0 {2*iref}
Ribv ibv 0 200k
Xcoil tankp tankn 0 coil
Xvco vddl 0 tankp tankn vtune en fl fl fl fl fh
+ fh fh fh fh fh fh fh fl fl fl fl fl fl fl fl ibv vco
* sspd main + dummy coupling caps (2 x 15 fF a side)
XCsp tankp 0 cap_cmim w=4.4u l=4.4u
XCsn tankn 0 cap_cmim w=4.4u l=4.4u
Iib  vddl ib   {iref}
Rib  vddl ib   200k
XDUT vdd 0 tankp tankn bufp bufn en ib vco_buf
Iibd vddl ibd  {iref}
Ribd vddl ibd  200k
Xdiv vddl 0 bufp bufn d2p d2n en ibd cml_div2
* cml2cmos input pair gates (stand-in): 3 fF a side
Cc2_p d2p 0 3f
Cc2_n d2n 0 3f
Iibl vddl ibl  {iref}
Ribl vddl ibl  200k
Xdrv vddl 0 bufp bufn lanep lanen en ibl lane_driver
Cpad_p lanep 0 0.2p
Cpad_n lanen 0 0.2p
Tl_p lanep 0 farp 0 z0=50 td=50p
Tl_n lanen 0 farn 0 z0=50 td=50p
Cfar_p farp 0 0.3p
Cfar_n farn 0 0.3p
Rfar farp farn 100
* start-up kick of the tank (as in bench/vco.sp)
.ic v(tankp)=0.05 v(tankn)=-0.05

*** Part 2: the sine drive, for the input capacitance
Vsp sp 0 sin(0 0.5 4g 0 0 0)
Vsn sn 0 sin(0 0.5 4g 0 0 180)
Rsp sp sinp 100
Rsn sn sinn 100
Iib2  vddl ib2   {iref}
Rib2  vddl ib2   200k
XDUT2 vdd2 0 sinp sinn bufp2 bufn2 en ib2 vco_buf
Iibd2 vddl ibd2  {iref}
Ribd2 vddl ibd2  200k
Xdiv2 vddl 0 bufp2 bufn2 d2p2 d2n2 en ibd2 cml_div2
Cc2_p2 d2p2 0 3f
Cc2_n2 d2n2 0 3f
Iibl2 vddl ibl2  {iref}
Ribl2 vddl ibl2  200k
Xdrv2 vddl 0 bufp2 bufn2 lanep2 lanen2 en ibl2 lane_driver
Cpad_p2 lanep2 0 0.2p
Cpad_n2 lanen2 0 0.2p
Tl_p2 lanep2 0 farp2 0 z0=50 td=50p
Tl_n2 lanen2 0 farn2 0 z0=50 td=50p
Cfar_p2 farp2 0 0.3p
Cfar_n2 farn2 0 0.3p
Rfar2 farp2 farn2 100

.tran 2p 20n
* Part 1 figures, after the VCO has settled (12..20 ns)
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
* Part 2 figures: swing and current at 4.00 GHz, and the input capacitance a side (the 20 kohm
* bias shunt adds under 10 % of in-phase current)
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
