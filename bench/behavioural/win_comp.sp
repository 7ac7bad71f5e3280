* win_comp (behavioural stand-in): smooth comparators, vtune against 0.415 / 0.741 V (the
* transistors' thresholds at tt, 27 C), or vptat against 0.53 / 0.70 V when tsel is high; vref
* 0.732 V through 17 kohm, as the reference's node and its series resistor give.
.subckt win_comp vdd vss vtune vptat tsel en lo hi ib vref
Bx xin vss V = v(tsel) > 0.6 ? v(vptat) : v(vtune)
Blo loi vss V = v(vdd)*0.5*(1 + tanh(((v(tsel) > 0.6 ? 0.53 : 0.415) - v(xin))/0.005))
Bhi hii vss V = v(vdd)*0.5*(1 + tanh((v(xin) - (v(tsel) > 0.6 ? 0.70 : 0.741))/0.005))
Rlo loi lo 100
Rhi hii hi 100
Vref vri vss 0.732
Rref vri vref 17k
.ends win_comp
