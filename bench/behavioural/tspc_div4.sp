* tspc_div4 (behavioural stand-in): two XSPICE toggle flip-flops, reset by rstn low.
.subckt tspc_div4 vdd vss clk rstn out
Bc ci vss V = v(clk)/v(vdd)
Br ri vss V = v(rstn)/v(vdd)
Aadc [ci ri] [dclk drn] adc4
.model adc4 adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
Ainv drn drst inv4
.model inv4 d_inverter(rise_delay=1p fall_delay=1p)
A1 q1n dclk null drst q1 q1n ff4
A2 q2n q1n null drst q2 q2n ff4
.model ff4 d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=5p fall_delay=5p)
Adac [q2] [qo] dac4
.model dac4 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
Bo oi vss V = v(vdd)*v(qo)
Ro oi out 100
.ends tspc_div4
