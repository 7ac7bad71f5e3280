* Lane driver stand-in, passive

* the settling run has no use for the lane: its back-termination alone holds the lane's level
.subckt lane_driver vdd vss inp inn outp outn en ib
Ro_p vdd outp 50
Ro_n vdd outn 50
* bias input: a mirror diode's 0.5 V at 50 uA
Rib ib vss 10k
.ends lane_driver
