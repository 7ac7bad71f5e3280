cml2cmos bench: fed by the real cml_div2 (itself fed by the real vco_buf), loaded by tspc_div8
* Drive: a differential sine at fin (default 4 GHz, so 2 GHz out; --param fin=4.6e9 for the top
* of band search), 0 V common mode, 0.5 V peak a side, through 100 ohm a side into vco_buf, whose
* outputs drive the real lane_driver (on the plan's lane: 0.2 pF pad, 50 ohm line of 50 ps,
* 0.3 pF and 100 ohm differential) and the real cml_div2.
* Load: the real tspc_div8 (its first stage's clock gates, about 5 fF).
* ib: 50 uA with 200 kohm beside it (the bias mirror's output resistance), one per block.
* Prints the output frequency, duty (at vdd/2), the converter's supply current and fdiv.
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/lane_driver.sp
.include ../netlist/cml2cmos.sp
.include ../netlist/tspc_div8.sp
.option method=trap
* iref: each block's bias current (50 uA at tt; --param iref=... for the bias block's spread,
* +43 % at 125 C and -23 % at -40 C)
.param iref=50u
.param fin=4e9

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Ven  en   0 {vdd}

Vsp sp 0 sin(0 0.5 {fin} 0 0 0)
Vsn sn 0 sin(0 0.5 {fin} 0 0 180)
Rsp sp tankp 100
Rsn sn tankn 100

Iibb vddl ibb  {iref}
Ribb vddl ibb  200k
Iibd vddl ibd  {iref}
Ribd vddl ibd  200k
Iib  vddl ib   {iref}
Rib  vddl ib   200k

Xbuf vddl 0 tankp tankn bufp bufn en ibb vco_buf
Iibl vddl ibl  {iref}
Ribl vddl ibl  200k
Xdrv vddl 0 bufp bufn lanep lanen en ibl lane_driver
* the lane: pad, 50 ohm / 50 ps line a side, far-end 0.3 pF a side and 100 ohm differential
Cpad_p lanep 0 0.2p
Cpad_n lanen 0 0.2p
Tl_p lanep 0 farp 0 z0=50 td=50p
Tl_n lanen 0 farn 0 z0=50 td=50p
Cfar_p farp 0 0.3p
Cfar_n farn 0 0.3p
Rfar farp farn 100
Xdiv vddl 0 bufp bufn d2p d2n en ibd cml_div2
XDUT vdd 0 d2p d2n clk2g en ib cml2cmos
* the real tspc_div8 (rstn high: dividing), its fdiv on 10 fF (PFD pin, tspc_div4, wire)
Xdiv8 vddl 0 clk2g vddl fdiv tspc_div8
Cfdiv fdiv 0 10f

.tran 2p 20n
.param vhalf={vdd/2}
.meas tran tc_r1 when v(clk2g)=vhalf rise=10
.meas tran tc_f1 when v(clk2g)=vhalf fall=10
.meas tran tc_r2 when v(clk2g)=vhalf rise=30
.meas tran tc_f2 when v(clk2g)=vhalf fall=30
.meas tran f_out_ghz param='20/(tc_r2-tc_r1)/1e9'
* high time: from each rising edge to the next falling edge, averaged over 20 periods
.meas tran duty_pct param='100*((tc_f1+tc_f2)/2-(tc_r1+tc_r2)/2)*20/(tc_r2-tc_r1)+(tc_f1<tc_r1 ? 100 : 0)'
* the divided clock, to show that tspc_div8 counts the converter's edges
.meas tran tf_r1 when v(fdiv)=vhalf rise=1
.meas tran tf_r2 when v(fdiv)=vhalf rise=3
.meas tran f_fdiv_mhz param='2/(tf_r2-tf_r1)/1e6'
.meas tran vclk_hi_v max v(clk2g) from=12n to=20n
.meas tran vclk_lo_v min v(clk2g) from=12n to=20n
.meas tran icvt_a avg i(Vdd) from=12n to=20n
.meas tran i_cvt_ma param='-icvt_a*1e3'
.end
