* coil (behavioural stand-in): open, since the behavioural VCO drives the tank through its own
* source resistance and holds the tank's dynamics inside itself.
.subckt coil p n ct
Rp p ct 1g
Rn n ct 1g
.ends coil
