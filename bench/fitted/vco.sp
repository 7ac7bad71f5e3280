* Fitted oscillator stand-in

.subckt vco vdd vss outp outn vtune en cb0 cb1 cb2 cb3 cb4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 ib

* phase integrated from f(vtune) of the band and fine code in use
* rs 125 ohm: half the coil's differential parallel R at Q 10
Nosc outp outn vtune vosc_fit
.model vosc_fit vco_phase fnom={fit_fnom} fa={fit_fa} va={fit_va} k1={fit_k1} k2={fit_k2}
+ amp={fit_amp} vcm={fit_vcm} rs=125

* bias input: the mirror diode's 0.76 V at 100 uA
Rib vdd ib 7.6k

.ends vco
