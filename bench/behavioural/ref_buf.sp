* ref_buf (behavioural stand-in): ref falls (sampling instant) as refin rises; refb its
* complement; refd a copy of refin; pulse high for 1 ns after the sampling edge (clk2g
* unused here; it loads the port with a few fF, as the transistor cell's flip-flops do).
.subckt ref_buf vdd vss refin en clk2g ref refb pulse refd
Cin refin vss 5f
Cclk clk2g vss 6f
Bd refdi vss V = v(vdd)*0.5*(1 + tanh((v(refin) - v(vdd)/2)/0.02))
Rd refdi refd 100
Br refi vss V = v(vdd) - v(refdi)
Rr refi ref 100
Brb refbi vss V = v(refdi)
Rrb refbi refb 100
Tdel refdi vss dly vss z0=50 td=1n
Rdly dly vss 50
Bp pulsi vss V = v(en)/v(vdd)*v(refdi)/v(vdd)*(v(vdd) - v(dly))
Rpu pulsi pulse 100
.ends ref_buf
