* lane_driver (behavioural stand-in): limiting outputs through 50 ohm, 11 mA from vdd.
.subckt lane_driver vdd vss inp inn outp outn en ib
Bp opi vss V = v(vdd) - 0.2 + 0.2*tanh(5*(v(inp)-v(inn)))
Bn oni vss V = v(vdd) - 0.2 - 0.2*tanh(5*(v(inp)-v(inn)))
Rp opi outp 50
Rn oni outn 50
Isup vdd vss 11m
.ends lane_driver
