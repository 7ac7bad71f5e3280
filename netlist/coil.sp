* coil.sp: centre-tapped tank inductor of the VCO, as a pi model (not a drawn block).
* Two coupled halves p-ct and ct-n; series R for Q; oxide C with substrate R at each port.
* Ports
*   p n   tank ends (tankp, tankn): 0 V DC, about 1 V peak differential at 3.55..4.55 GHz
*   ct    centre tap: the top level ties it to vss; it holds the tank at 0 V DC and returns
*         the substrate network (no other DC path is needed on the tank)
* Budget: L_diff = 2*Lh*(1+k) = 1.00 nH; Q_diff = w*L_diff/(2*Rs) = 10.0 at 4 GHz from the
*   series R alone (R_p = Q*w*L = 251 ohm); the substrate network lowers it by about 2 %.
* Bench: bench/vco.sp (with the VCO and its loads).

.subckt coil p n ct
* k = 0.6: a planar octagonal centre-tapped spiral's half-to-half coupling; Lh then gives
* L_diff = 2*0.3125n*(1+0.6) = 1.00 nH.
L1   p1 ct 0.3125n
L2   ct n1 0.3125n
K12  L1 L2 0.6
* Rs: w*L_diff/Q = 25.13 ohm/10 = 2.513 ohm for the whole turn, half in each half.
R1   p  p1 1.257
R2   n1 n  1.257
* Cox: top-metal track over field oxide, ~200 x 200 um coil, half its plate area at each
* end: 35 fF a port. Rsub: substrate spreading resistance under it (patterned ground
* shield underneath), 150 ohm; w^2*Cox^2*Rsub = 0.12 mS a port, so R_p_diff drops < 2 %.
Cox1 p  s1 35f
Rsb1 s1 ct 150
Cox2 n  s2 35f
Rsb2 s2 ct 150
.ends coil
