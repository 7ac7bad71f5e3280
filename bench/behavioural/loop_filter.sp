* loop_filter (behavioural stand-in): the plan's R, C1, C2; ideal isolation and preset switches,
* taps 0.600 / 0.788 / 0.954 of vref (low / mid / high), as the transistors' ratios at tt, 27 C;
* gear puts R/2 across R (R/3).
.subckt loop_filter vdd vss in vtune iso preset psel0 psel1 gear vref
.model swc sw(vt=0.6 vh=0.01 ron=100 roff=1e13)
.model swo sw(vt=0.6 vh=0.01 ron=1e13 roff=100)
Siso in vtune iso vss swo
Sg xg xc1 gear vss swc
Rg vtune xg 4k
R1 vtune xc1 8k
C1 xc1 vss 32p
C2 vtune vss 2p
Btap tapi vss V = v(vref)*(v(psel1) > 0.6 ? (v(psel0) > 0.6 ? 0.788 : 0.954) : (v(psel0) > 0.6 ? 0.788 : 0.600))
Spre tapi vtune preset vss swc
.ends loop_filter
