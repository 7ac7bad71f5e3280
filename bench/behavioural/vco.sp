* vco (behavioural stand-in): a quadrature resonator with amplitude control (a nonlinear
* resonator, not an integrated phase), f = f0 - kvco*(vtune - 0.6) - step*(band - 16) - fine*(units - 7).
* Figures are the plan's: 4.0 GHz at band 16, vtune 0.6 V, code 7; 150 MHz/V; 30 MHz a band; 1 MHz a unit.
.subckt vco vdd vss outp outn vtune en cb0 cb1 cb2 cb3 cb4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 ib
.param f0=4.0e9 kvco=150e6 bstep=30e6 fstep=1e6
Bband band vss V = (v(cb0)+2*v(cb1)+4*v(cb2)+8*v(cb3)+16*v(cb4))/v(vdd)
Bfine fine vss V = (v(fb0)+v(fb1)+v(fb2)+v(fb3)+v(fb4)+v(fb5)+v(fb6)+v(fb7)+v(fb8)+v(fb9)+v(fb10)+v(fb11)+v(fb12)+v(fb13)+v(fb14))/v(vdd)
Bw w vss V = 2*3.14159265358979*(f0 - kvco*(v(vtune)-0.6) - bstep*(v(band)-16) - fstep*(v(fine)-7))*1e-9
* states x, y on 1 pF; w is in rad/ns, so the currents carry 1e-3 (1 pF * 1e9 /s)
Cx x vss 1p
Cy y vss 1p
Bx vss x I = 1e-3*(-v(w)*v(y) + 2*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
By vss y I = 1e-3*( v(w)*v(x) + 2*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
Ikick vss x pulse(0 1m 0 10p 10p 100p 1)
Bop opi vss V = 0.5*v(x)*v(en)/v(vdd)
Bon oni vss V = -0.5*v(x)*v(en)/v(vdd)
Rop opi outp 50
Ron oni outn 50
Isup vdd vss 7m
.ends vco
