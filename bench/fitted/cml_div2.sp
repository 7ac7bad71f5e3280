* Divide-by-2 stand-in

.subckt cml_div2 vdd vss inp inn outp outn en ib

* toggles on each rising digital edge of the buffer
Aff outn inp null null outp outn dff_d2
.model dff_d2 d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

* bias input: a mirror diode's 0.5 V at 50 uA
Rib ib vss 10k

.ends cml_div2
