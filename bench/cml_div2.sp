cml_div2 bench: fed by the real vco_buf (tank-like drive), loaded by the cml2cmos input
* Drive: a differential sine at fin (default 4 GHz; run --param fin=4.6e9 at slow for the top of
* band search), 0 V common mode, 0.5 V peak a side, through 100 ohm a side, into the real vco_buf.
* vco_buf also drives the real lane_driver (on the plan's lane: 0.2 pF pad, 50 ohm line of
* 50 ps, 0.3 pF and 100 ohm differential). The divider drives the real cml2cmos (its input pair
* gates), whose clk2g carries tspc_div8's first stage as 5 fF (stand-in; the cml2cmos bench
* runs the real tspc_div8).
* ib: 50 uA with 200 kohm beside it (the bias mirror's output resistance), one per block.
* Prints the output frequency, the output swing and the divider's supply current.
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/lane_driver.sp
.include ../netlist/cml2cmos.sp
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
Iib  vddl ib   {iref}
Rib  vddl ib   200k
Iibc vddl ibc  {iref}
Ribc vddl ibc  200k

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
XDUT vdd 0 bufp bufn d2p d2n en ib cml_div2
Xc2c vddl 0 d2p d2n clk2g en ibc cml2cmos
* tspc_div8's first stage (stand-in): 5 fF.
Ct clk2g 0 5f

.tran 2p 20n
.meas tran t_r1 when v(d2p)=v(d2n) rise=10
.meas tran t_r2 when v(d2p)=v(d2n) rise=30
.meas tran f_out_ghz param='20/(t_r2-t_r1)/1e9'
.meas tran f_ratio param='fin/(20/(t_r2-t_r1))'
.meas tran vd2_hi_v max v(d2p) from=12n to=20n
.meas tran vd2_lo_v min v(d2p) from=12n to=20n
.meas tran vd2_pk_v param='(vd2_hi_v-vd2_lo_v)/2'
.meas tran vd2_cm_v avg par('(v(d2p)+v(d2n))/2') from=12n to=20n
.meas tran idiv_a avg i(Vdd) from=12n to=20n
.meas tran i_div_ma param='-idiv_a*1e3'
.end
