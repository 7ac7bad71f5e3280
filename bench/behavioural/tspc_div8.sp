* tspc_div8 (behavioural stand-in): three XSPICE toggle flip-flops in ripple, reset by rstn low,
* the release retimed on the input clock.
.subckt tspc_div8 vdd vss clk rstn out
Bc ci vss V = v(clk)/v(vdd)
Br ri vss V = v(rstn)/v(vdd)
Aadc [ci ri] [dclk drn] adc8
.model adc8 adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
Ainv drn drst inv8
.model inv8 d_inverter(rise_delay=1p fall_delay=1p)
Art drst dclk null null dret dretn ff8
A1 q1n dclk null dret q1 q1n ff8
A2 q2n q1n null dret q2 q2n ff8
A3 q3n q2n null dret q3 q3n ff8
.model ff8 d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=5p fall_delay=5p)
Adac [q3] [qo] dac8
.model dac8 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
Bo oi vss V = v(vdd)*v(qo)
Ro oi out 100
.ends tspc_div8
