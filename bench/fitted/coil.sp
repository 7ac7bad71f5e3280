* Coil stand-in, open

* the fitted oscillator holds the tank's dynamics and drives the tank nodes itself
.subckt coil p n ct
.ends coil
