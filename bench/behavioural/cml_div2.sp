* cml_div2 (behavioural stand-in): an XSPICE toggle flip-flop on the input's zero crossing,
* CML outputs 0.4 V peak a side. Gate and bridge delays set (their default is 1 ns).
.subckt cml_div2 vdd vss inp inn outp outn en ib
Bd din vss V = v(inp) - v(inn)
Aadc [din] [dclk] adc2
.model adc2 adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
Aff dqn dclk null null dq dqn dff2
.model dff2 d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=5p fall_delay=5p)
Adac [dq dqn] [qp qn] dac2
.model dac2 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
Bp opi vss V = v(vdd) - 0.25 + 0.4*(v(qp) - 0.5)
Bn oni vss V = v(vdd) - 0.25 + 0.4*(v(qn) - 0.5)
Rp opi outp 200
Rn oni outn 200
Isup vdd vss 2m
.ends cml_div2
