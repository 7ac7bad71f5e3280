* pfd (behavioural stand-in): two XSPICE flip-flops with D high, reset by up AND dn after 150 ps
* or while rstn is low.
.subckt pfd vdd vss ref div up dn rstn
Br ri vss V = v(ref)/v(vdd)
Bd di vss V = v(div)/v(vdd)
Brs rsi vss V = v(rstn)/v(vdd)
Aadc [ri di rsi] [dref ddiv drstn] adcp
.model adcp adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
Aone done donep
.model donep d_pullup
Aup done dref null drsta dup dupn ffp
Adn done ddiv null drsta ddn ddnn ffp
.model ffp d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
Aand [dup ddn] drst andp
.model andp d_and(rise_delay=150p fall_delay=20p)
Ahold drstn dhold invp
.model invp d_inverter(rise_delay=20p fall_delay=20p)
Aor [drst dhold] drsta orp
.model orp d_or(rise_delay=1p fall_delay=1p)
Adac [dup ddn] [uo do] dacp
.model dacp dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
Bu ui vss V = v(vdd)*v(uo)
Bn ni vss V = v(vdd)*v(do)
Ru ui up 100
Rn ni dn 100
.ends pfd
