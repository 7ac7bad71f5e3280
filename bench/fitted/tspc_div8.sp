* Divide-by-8 stand-in, fitted

.subckt tspc_div8 vdd vss clk rstn out

* clock and reset at half the supply
Aadc [clk rstn] [dclk drstn] adc_d8
.model adc_d8 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Ainv drstn drst inv_d8
.model inv_d8 d_inverter(rise_delay=1p fall_delay=1p)

* ripple of three toggles, each held high in reset: stage 1 toggles on the first rising clock
* after the release, so the release is retimed on the clock
A1 q1n dclk drst null q1 q1n dff_d8
A2 q2n q1n drst null q2 q2n dff_d8
A3 q3n q2n drst null q3 q3n dff_d8
.model dff_d8 d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)

* the clock-to-output delay, less half the output ramp
Adly q3n od dly_d8
.model dly_d8 d_buffer(rise_delay={fit_d8_rise} fall_delay={fit_d8_fall})
Adac [od] [oa] dac_d8
.model dac_d8 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={fit_d8_tr} t_fall={fit_d8_tf})
* 100 ohm: a source impedance, small against the ramp into the pfd and the /4
Rout oa out 100

.ends tspc_div8
