* win_comp (behavioural stand-in): smooth comparators, vtune against 0.25 / 0.95 V, or vptat
* against 0.53 / 0.70 V when tsel is high.
.subckt win_comp vdd vss vtune vptat tsel en lo hi ib
Bx xin vss V = v(tsel) > 0.6 ? v(vptat) : v(vtune)
Blo loi vss V = v(vdd)*0.5*(1 + tanh(((v(tsel) > 0.6 ? 0.53 : 0.25) - v(xin))/0.005))
Bhi hii vss V = v(vdd)*0.5*(1 + tanh((v(xin) - (v(tsel) > 0.6 ? 0.70 : 0.95))/0.005))
Rlo loi lo 100
Rhi hii hi 100
.ends win_comp
