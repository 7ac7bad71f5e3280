* CML lane driver with back-termination

.subckt lane_driver vdd vss inp inn outp outn en ib

*** bias and enable
* unit finger 2.5u x 0.5u for every mirror device: the ratio holds over corners
XMbias ib ib vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* tail gates from the diode when en = 1, to vss when en = 0
XMpass ngt en ib vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff ngt enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* en inverter
XMinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*** pre-driver
* tail: 56 units, 2.5 mA
XMtp tp ngt vss vss sg13_lv_nmos w=140u l=0.5u ng=56 as=27.35p ad=26.6p ps=166.9u pd=161.3u
* pair: W*L within the 25 fF input budget; offset blocked by Cc1/Cc2
XMp1 qn inp tp vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMp2 qp inn tp vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
* loads, 250 ohm; 5u x 4.5u for matching
XRp1 vdd qn vss rppd w=5u l=4.542u
XRp2 vdd qp vss rppd w=5u l=4.542u

*** interstage coupling
* 1.0 pF: 8 x the output pair's gate
XCc1 qp gp cap_cmim w=26u l=26u
XCc2 qn gn cap_cmim w=26u l=26u
* common mode of the pre-driver, without its offset
XRcm1 qp cm vss rppd w=0.5u l=4.54u
XRcm2 qn cm vss rppd w=0.5u l=4.54u
* gate bias, high pass at 55 MHz
XRb1 cm gp vss rppd w=0.5u l=4.54u
XRb2 cm gn vss rppd w=0.5u l=4.54u
* estimated wire: 40 um to the output-pair gates
Cw_gp gp vss 6f
Cw_gn gn vss 6f

*** output pair
* tail: 160 units, 8.0 mA
XMto to ngt vss vss sg13_lv_nmos w=400u l=0.5u ng=160 as=76.75p ad=76p ps=466.4u pd=460.8u
* W*L = 14.6 um^2 for the duty's matching; L=0.13u so the pre-driver steers 8 mA
XMo1 outn gp to vss sg13_lv_nmos w=112u l=0.13u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u
XMo2 outp gn to vss sg13_lv_nmos w=112u l=0.13u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u
* 50 ohm back-termination; 10u wide for 4 mA and matching
XRo1 vdd outp vss rppd w=10u l=1.66u
XRo2 vdd outn vss rppd w=10u l=1.66u
* estimated wire: 60 um to the pad
Cw_op outp vss 10f
Cw_on outn vss 10f

.ends lane_driver
