* Centre-tapped tank coil, pi model

.subckt coil p n ct
* halves of 0.3125 nH coupled by k = 0.6 (octagonal spiral), in T form:
* Lh*(1+k) in each arm, -k*Lh to the tap; L_diff = 2*Lh*(1+k) = 1.00 nH
L1   p1 x  0.5n
L2   x  n1 0.5n
Lct  x  ct -0.1875n
* series R: Q_diff 10 at 4 GHz and 27 C; tc1 of the kit's aluminium (7.4 at 125 C)
R1   p  p1 1.257 tc1=3.53m
R2   n1 n  1.257 tc1=3.53m
* oxide under the top-metal track, half its plate area at each end
Cox1 p  s1 35f
Cox2 n  s2 35f
* substrate spreading R under the patterned ground shield
Rsb1 s1 ct 150
Rsb2 s2 ct 150
.ends coil
