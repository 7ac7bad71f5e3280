* vco_buf (behavioural stand-in): limiting CML, 0.4 V peak a side around vdd-0.25 V.
.subckt vco_buf vdd vss inp inn outp outn en ib
Cip inp vss 40f
Cin inn vss 40f
Bp opi vss V = v(vdd) - 0.25 + 0.2*tanh(4*(v(inp)-v(inn)))
Bn oni vss V = v(vdd) - 0.25 - 0.2*tanh(4*(v(inp)-v(inn)))
Rp opi outp 200
Rn oni outn 200
Isup vdd vss 2m
.ends vco_buf
