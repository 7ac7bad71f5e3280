tspc_div8 bench: divide 2.0 GHz (default) or 2.3 GHz (--param fclk=2.3e9), reset and release twice
* Drive: a CMOS-like clock, 0/vdd with 50 ps edges, through 50 ohm (stand-in for cml2cmos).
* rstn: from a kit inverter (the logic's output stage), driven by a PWL with 50 ps edges.
* Load: the real next stages: a kit flip-flop's clock pin (sg13g2_dfrbp_1, toggling) for the
* PFD's div input, one tspc_div4 (clk_cnt) and 10 fF of estimated wire between them.
* Releases: the first 0.3 input cycle after a rising clk edge (clk high: the longer wait), the
* second 0.8 cycle after one (clk low). Both must give the first rising out edge on the next
* rising clk edge (tpd_*_ps below one input cycle, and the same in both).
* Prints: f_out_mhz, duty_pct, t_release_ns (rstn rise to first out rise) and t_release_cyc
* (the same in input cycles), tpd_ps (first clk rise after the release to that out edge),
* the same for the second release (_late_), and i_ma (the divider's own vdd, clock gates
* excluded: they charge from the clock source).
.include ../netlist/tspc_div8.sp
.include ../netlist/tspc_div4.sp
.option method=trap
.param fclk=2e9
.param tck={1/fclk}
.param vhalf={vdd/2}
* release instants (rstn at vdd/2 comes ~20 ps after the PWL's edge, through the inverter)
.param ph1=0.3
.param ph2=0.8
.param tr1={0.1n+6*tck+ph1*tck}
.param ta2={tr1+24n}
.param tr2={0.1n+ceil((ta2+2n)/tck)*tck+ph2*tck}
.param tstop={tr2+6n}

Vdd  vdd  0 {vdd}
Vddd vddd 0 {vdd}

* clock: 50 % at vdd/2 (high time pw + edge), first rising edge at 0.1 ns
Vck ck 0 pulse(0 {vdd} 0.1n 50p 50p {tck/2-50p} {tck})
Rck ck clk 50

* rstn: the logic's inverter; its input is high (reset) except after each release
Vrs rsi 0 pwl(0 {vdd} {tr1-20p} {vdd} {tr1+30p} 0 {ta2} 0 {ta2+50p} {vdd}
+ {tr2-20p} {vdd} {tr2+30p} 0)
Xrs rstn rsi vdd 0 sg13g2_inv_1

XDUT vddd 0 clk rstn out tspc_div8

* loads: PFD div input (Q Q_N CLK D RESET_B VDD VSS; D = Q_N, a toggle), clk_cnt /4, wire
Xff  ffq ffqn out ffqn vdd vdd 0 sg13g2_dfrbp_1
Xcnt vdd 0 out vdd clk_cnt tspc_div4
Ccnt clk_cnt 0 3f
* estimated wire: fdiv to the PFD and the /4, about 100 um
Cw   out 0 10f

.tran 1p {tstop} 0 5p

* first release
.meas tran t_rel1_s when v(rstn)=vhalf rise=1
.meas tran t_ck1_s when v(clk)=vhalf rise=1 td={tr1}
.meas tran t_o1_s when v(out)=vhalf rise=1 td={tr1}
.meas tran t_release_ns param='(t_o1_s-t_rel1_s)*1e9'
.meas tran t_release_cyc param='(t_o1_s-t_rel1_s)*fclk'
.meas tran tpd_ps param='(t_o1_s-t_ck1_s)*1e12'
* period and duty over the 2nd and 3rd output cycles after the release
.meas tran t_o2_s when v(out)=vhalf rise=2 td={tr1}
.meas tran t_o3_s when v(out)=vhalf rise=3 td={tr1}
.meas tran t_o4_s when v(out)=vhalf rise=4 td={tr1}
.meas tran t_f2_s when v(out)=vhalf fall=2 td={tr1}
.meas tran t_f3_s when v(out)=vhalf fall=3 td={tr1}
.meas tran f_out_mhz param='2e-6/(t_o4_s-t_o2_s)'
.meas tran duty_pct param='100*(t_f2_s+t_f3_s-t_o2_s-t_o3_s)/(t_o4_s-t_o2_s)'
* held in reset: out stays low from 1 ns after the reassertion to the second release
.meas tran vout_rst_max_v max v(out) from={ta2+1n} to={tr2}
* supply: four output periods (32 input cycles) from 2 ns after the first release
.meas tran idd_a avg i(Vddd) from={tr1+2n} to={tr1+2n+32*tck}
.meas tran i_ma param='-idd_a*1e3'
* leakage held in reset
.meas tran idd_rst_a avg i(Vddd) from={ta2+1n} to={tr2-0.2n}
.meas tran i_rst_ua param='-idd_rst_a*1e6'
* second release
.meas tran t_rel2_s when v(rstn)=vhalf rise=2
.meas tran t_ck2_s when v(clk)=vhalf rise=1 td={tr2}
.meas tran t_o5_s when v(out)=vhalf rise=1 td={tr2}
.meas tran t_release_late_ns param='(t_o5_s-t_rel2_s)*1e9'
.meas tran t_release_late_cyc param='(t_o5_s-t_rel2_s)*fclk'
.meas tran tpd_late_ps param='(t_o5_s-t_ck2_s)*1e12'
* the /4 behind it divides too
.meas tran t_c1_s when v(clk_cnt)=vhalf rise=1 td={tr1+1n}
.meas tran t_c2_s when v(clk_cnt)=vhalf rise=2 td={tr1+1n}
.meas tran f_cnt_mhz param='1e-6/(t_c2_s-t_c1_s)'
.end
