* CML to CMOS stand-in, fitted

.subckt cml2cmos vdd vss inp inn out en ib

* the tank-to-clk2g delay of the whole /2 chain, less half the output ramp
Adly inp od dly_c2c
.model dly_c2c d_buffer(rise_delay={fit_c2c_rise} fall_delay={fit_c2c_fall})

* CMOS edges of the fitted ramps
Adac [od] [oa] dac_c2c
.model dac_c2c dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={fit_c2c_tr} t_fall={fit_c2c_tf})
* 100 ohm: a source impedance, small against the ramp into the flip-flops' clock pins
Rout oa out 100

* bias input: a mirror diode's 0.5 V at 50 uA
Rib ib vss 10k

.ends cml2cmos
