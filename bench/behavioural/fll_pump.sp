* fll_pump (behavioural stand-in): the current flows only for the part of an UP or DN pulse
* beyond DZ = 1.7 ns (an AND of the pulse and its copy delayed by DZ); UP sinks from out, DN
* sources; 15 uA; act latched until act_clr; fire high while either pulse is beyond DZ.
.subckt fll_pump vdd vss up dn en out act act_clr ib
Bu ui vss V = v(up)/v(vdd)
Bd di vss V = v(dn)/v(vdd)
Bc cli vss V = v(act_clr)/v(vdd)
Aadc [ui di cli] [dup ddn dclr] adcf
.model adcf adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
Adu dup dupd dlyf
Add ddn ddnd dlyf
.model dlyf d_buffer(rise_delay=1.7n fall_delay=1p)
Afu [dup dupd] dfu andf
Afd [ddn ddnd] dfd andf
.model andf d_and(rise_delay=1p fall_delay=1p)
Afire [dfu dfd] dfire orf
.model orf d_or(rise_delay=1p fall_delay=1p)
Alat dfire dclr dact dactn srf
.model srf d_srlatch(sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
Adac [dfu dfd dfire dact] [fu fd fi ac] dacf
.model dacf dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
Bo vss out I = 15u*v(en)/v(vdd)*(v(fd) - v(fu))
Bfire fire vss V = v(vdd)*v(fi)
Bact acti vss V = v(vdd)*v(ac)
Ract acti act 100
.ends fll_pump
