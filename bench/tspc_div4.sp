tspc_div4 bench: divide a 250 MHz CMOS clock by 4, reset released at a set time
* Drive: CMOS-like clock 0/vdd, 60 ps edges, through 50 ohm (stand-in for fdiv or refd).
* rstn: from a kit inverter (the logic's output stage), driven by a PWL with 50 ps edges;
* released 1 ns after a rising clk edge (clk high; --param ph=0.75 for clk low).
* Load: a kit flip-flop's clock pin (sg13g2_dfrbp_1, toggling) and 10 fF of estimated wire.
* Prints: f_out_mhz, duty_pct, t_release_ns (rstn rise to the first out rise; expected on the
* first falling clk edge after the release), i_ua (the divider's own vdd, running) and
* i_rst_ua (held in reset with the clock running).
.include ../netlist/tspc_div4.sp
.option method=trap
.param fclk=250e6
.param tck={1/fclk}
.param vhalf={vdd/2}
.param ph=0.25
.param trel={0.1n+4*tck+ph*tck}
.param tstop={trel+3n+4*4*tck}

Vdd  vdd  0 {vdd}
Vddd vddd 0 {vdd}

Vck ck 0 pulse(0 {vdd} 0.1n 60p 60p {tck/2-60p} {tck})
Rck ck clk 50

Vrs rsi 0 pwl(0 {vdd} {trel-20p} {vdd} {trel+30p} 0)
Xrs rstn rsi vdd 0 sg13g2_inv_1

XDUT vddd 0 clk rstn out tspc_div4

* load: a kit flip-flop clock pin (Q Q_N CLK D RESET_B VDD VSS; D = Q_N) and estimated wire
Xff  ffq ffqn out ffqn vdd vdd 0 sg13g2_dfrbp_1
Cw   out 0 10f

.tran 2p {tstop} 0 10p

.meas tran vout_rst_max_v max v(out) from=1n to={trel}
.meas tran idd_rst_a avg i(Vddd) from={0.1n+tck} to={0.1n+4*tck}
.meas tran i_rst_ua param='-idd_rst_a*1e6'
.meas tran t_rel_s when v(rstn)=vhalf rise=1
.meas tran t_o1_s when v(out)=vhalf rise=1 td={trel}
.meas tran t_cf_s when v(clk)=vhalf fall=1 td={trel}
.meas tran t_release_ns param='(t_o1_s-t_rel_s)*1e9'
.meas tran tpd_ps param='(t_o1_s-t_cf_s)*1e12'
.meas tran t_o2_s when v(out)=vhalf rise=2 td={trel}
.meas tran t_o3_s when v(out)=vhalf rise=3 td={trel}
.meas tran t_f2_s when v(out)=vhalf fall=2 td={trel}
.meas tran f_out_mhz param='1e-6/(t_o3_s-t_o2_s)'
.meas tran duty_pct param='100*(t_f2_s-t_o2_s)/(t_o3_s-t_o2_s)'
* running: three output periods (12 input cycles) from 1 ns after the release
.meas tran idd_a avg i(Vddd) from={trel+1n} to={trel+1n+12*tck}
.meas tran i_ua param='-idd_a*1e6'
.end
