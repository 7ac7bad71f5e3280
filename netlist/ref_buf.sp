* Reference buffer and pump pulse

.subckt ref_buf vdd vss refin en clk2g ref refb pulse refd

* input NOR of refin and its late copy: the sampling edge passes at once, the track edge
* waits for rl, so the pump pulse ends within the hold at every clk2g phase
XMI1n a refin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI1p a refin a1 vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ two 6u in series: a mid-rail threshold
XMI1q a1 rl vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMI1m a rl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* track edge delay: 200 ps at tt, 290 ps at slow, as the flip-flops slow down
XMD1n rn refin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1p rn refin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2n rl rn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long: slow fall of rl
XMD2p rl rn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage 2: drives the ref driver
XMI2n b a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI2p b a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ref driver: its nMOS makes the sampling edge, 18 ps into the sampler gates; a slower edge
* makes the sampling instant depend on the tank's level and flattens the characteristic
XMI3n ref b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XMI3p ref b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u

* always-on pass gate in place of stage 2's delay on the refb path: refb within 3 ps of ref
XMTGn a2 vdd a vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMTGp a2 vss a vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* refb driver: pMOS 24u for a 34 ps rise (the dummy's and the main pMOS switches' edge)
XMI4n refb a2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMI4p refb a2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=26.7u pd=26.7u

* refd driver into ~8 fF
XMI5n refd a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI5p refd a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* arm: rises with the sampling edge
XMarn arm a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMarp arm a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pump pulse: two clk2g cycles from its first rising edge after arm (4 VCO cycles, D = 4/16
* in lock); en = 0 clears the counter and holds pulse low
Xff1 q1 clk2g arm en vdd vss sg13g2_dfrbpq_1
Xff2 q2 clk2g q1 en vdd vss sg13g2_dfrbpq_1
Xff3 q3 clk2g q2 en vdd vss sg13g2_dfrbpq_1
Xpg  pn q3 q1 vdd vss sg13g2_nor2b_1
Xpb  pulse pn vdd vss sg13g2_buf_2

.ends ref_buf
