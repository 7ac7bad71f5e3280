* bias (behavioural stand-in): ideal currents of the plan's values, each with 5 kohm to vss
* (the stand-in consumers have no diode); vptat 0.6 V (27 C) through 10 kohm.
.subckt bias vdd vss pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp
Ivco ib_vco vss 100u
Rlvco ib_vco vss 5k
Ibuf vdd ib_buf 50u
Rlbuf ib_buf vss 5k
Idiv vdd ib_div 50u
Rldiv ib_div vss 5k
Icvt vdd ib_cvt 50u
Rlcvt ib_cvt vss 5k
Idrv vdd ib_drv 50u
Rldrv ib_drv vss 5k
Iss vdd ib_ss 10u
Rlss ib_ss vss 5k
Ifll vdd ib_fll 10u
Rlfll ib_fll vss 5k
Icmp vdd ib_cmp 10u
Rlcmp ib_cmp vss 5k
Vpt pti vss 0.6
Rpt pti vptat 10k
.ends bias
