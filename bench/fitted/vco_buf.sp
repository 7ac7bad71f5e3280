* VCO buffer stand-in

.subckt vco_buf vdd vss inp inn outp outn en ib

* the coupling capacitors' load on the tank
Cin_p inp vss 28f
Cin_n inn vss 28f

* the tank's zero crossing as a digital edge; the chain's delay sits in cml2cmos
Bd d vss V = v(inp) - v(inn)
Aadc [d] [outp] adc_buf
.model adc_buf adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
Ainv outp outn inv_buf
.model inv_buf d_inverter(rise_delay=1p fall_delay=1p)

* bias input: a mirror diode's 0.5 V at 50 uA
Rib ib vss 10k

.ends vco_buf
