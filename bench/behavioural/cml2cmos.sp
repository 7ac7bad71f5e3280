* cml2cmos (behavioural stand-in): a smooth limiter to rail-to-rail.
.subckt cml2cmos vdd vss inp inn out en ib
Bo oi vss V = v(vdd)*0.5*(1 + tanh((v(inp) - v(inn))/0.02))
Ro oi out 100
Isup vdd vss 0.5m
.ends cml2cmos
