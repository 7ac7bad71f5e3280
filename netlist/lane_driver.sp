* lane_driver: differential CML driver that puts the 3.9..4.1 GHz clock on the lane.
* A resistor-loaded nMOS pre-driver, AC-coupled into an nMOS output pair, with 50 ohm rppd
* back-termination from each output to vdd. Both tails are mirrored from ib in unit fingers.
*
* Ports (in order)
*   vdd vss    1.2 V (1.14..1.26 V), ground
*   inp inn    bufp/bufn from vco_buf: CML, DC-coupled, common mode vdd-0.25..0.29 V, 0.3 V peak
*              a side; input load 25 fF a side (22..27 fF over corners; small signal at 4 GHz
*              with Miller)
*   outp outn  lane: 0.2 pF pad, 50 ohm line of 50 ps, 0.3 pF a side and 100 ohm diff. far end;
*              outp follows inp; 434 mVpp differential at 4 GHz (tt), 385 (slow), 438 (fast)
*   en         CMOS, 1 = on; 0 = both tails off (gate line pulled to vss), ib still sinks 50 uA;
*              on again 44 ns after en rises (50 uA charges the 3 pF tail-gate line)
*   ib         50 uA sourced by bias's pMOS mirror into the diode XMbias
* Budget: output pair 8.0 mA, pre-driver 2.5 mA, diode 0.05 mA: 10.6 mA (12.7 mW) at tt,
*   11.2 mA at fast; 13.2 mW allowed. 11 MOS (budget 14).
* Offset (review R9, duty = 50% + 2*V_os*f/S): only the output pair and the loads reach the
*   crossing, since Cc1/Cc2 block the DC offset of the pre-driver and of vco_buf. Fed by vco_buf,
*   16 mismatch samples a corner, sigma of duty 0.21% tt, 0.21% slow, 0.24% fast, i.e. 2.0, 1.5
*   and 2.5 mV at crossings of 7.6, 5.7 and 8.3 V/ns (bench/driver.sp). DC-coupled, the same
*   pre-driver gave 0.42% (3.5 mV) at tt: that set the choice.
* Bench: bench/driver.sp (duty_pct, slope_v_per_ns, swing_mvpp, i_drv_ma).

.subckt lane_driver vdd vss inp inn outp outn en ib

* --- bias and enable -------------------------------------------------------------------------
* Every mirror device is built from one unit finger, 2.5u x 0.5u at 20 uA/um (Vgs 0.54 V,
* Vdsat ~0.15 V): equal finger widths keep the ratio over corners (10u tail fingers against a
* 2.5u diode ran 22% high); L=0.5u for output resistance at the tails' 0.25..0.35 V.
XMbias ib ib vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
*   one unit: 50 uA
XMpass ngt en ib vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*   passes the diode voltage to the tail gates when en = 1; no DC current, min size
XMoff ngt enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*   pulls the tail gates to vss when en = 0 (ib keeps its diode, so bias sees no change)
XMinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
*   en inverter for XMoff: drives one 1u gate, min size

* --- pre-driver ------------------------------------------------------------------------------
XMtp tp ngt vss vss sg13_lv_nmos w=140u l=0.5u ng=56 as=27.35p ad=26.6p ps=166.9u pd=161.3u
*   56 units = 2.8 mA by ratio; runs 2.5 mA (tt), 2.2 mA (slow): tp sits at 0.13..0.25 V,
*   at the tail's knee (the pair's Vgs on the vdd-0.29 V input common mode leaves no more)
XMp1 qn inp tp vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMp2 qp inn tp vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
*   W*L = 1.8 um^2 is what the 25 fF input budget allows (24.8 fF a side at tt, with Miller);
*   L=0.13u, the most gm for that area, so the pair steers its 2.5 mA from 0.3 V a side. Its
*   Pelgrom offset (sigma dVth = 3.9 mV*um/sqrt(WL) * sqrt2 = 4.1 mV, 0.42% duty when the stage
*   was DC-coupled) is blocked by Cc1/Cc2, so it is sized for Cin and gm, not for matching.
XRp1 vdd qn vss rppd w=5u l=4.542u
XRp2 vdd qp vss rppd w=5u l=4.542u
*   250 ohm: 2.5 mA x 250 = 0.5 V pp a side, enough to steer the output pair; 250 ohm x ~0.15 pF
*   (output-pair gates, Cc plate, wires) = 37 ps; 5u x 4.5u for the loads' matching (0.08% duty)

* --- interstage AC coupling ------------------------------------------------------------------
XCc1 qp gp cap_cmim w=26u l=26u
XCc2 qn gn cap_cmim w=26u l=26u
*   1.0 pF: 8x the output pair's gate (~0.13 pF), 89% of the pre-driver swing reaches the gates
XRcm1 qp cm vss rppd w=0.5u l=4.54u
XRcm2 qn cm vss rppd w=0.5u l=4.54u
*   2.5 kohm: cm = the pre-driver's common mode (0.89 V at tt), without its differential offset
XRb1 cm gp vss rppd w=0.5u l=4.54u
XRb2 cm gn vss rppd w=0.5u l=4.54u
*   2.5 kohm into 1.15 pF: high-pass at 55 MHz, far below 3.9 GHz; 10x the pre-driver load
Cw_gp gp vss 6f
Cw_gn gn vss 6f
*   estimated wire: Cc to the output-pair gates, ~40 um

* --- output pair -----------------------------------------------------------------------------
XMto to ngt vss vss sg13_lv_nmos w=400u l=0.5u ng=160 as=76.75p ad=76p ps=466.4u pd=460.8u
*   160 units = 8.0 mA (measured 8.0 at tt), to sits at 0.25..0.36 V
XMo1 outn gp to vss sg13_lv_nmos w=112u l=0.13u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u
XMo2 outp gn to vss sg13_lv_nmos w=112u l=0.13u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u
*   Matching sets the area: W*L = 14.6 um^2, sigma dVth = 1.4 mV; alone it gave 0.20% duty a
*   sigma (12 samples, tt), the driver's largest term (loads: 0.08% pre, 0.06% output). Wide at
*   L=0.13u (Vgs 0.7 V at 4 mA) so the pre-driver's swing steers the 8 mA and the tail keeps
*   0.25 V; 160u loaded the pre-driver more than it gained (sweep 48..160u: 112u best at slow).
XRo1 vdd outp vss rppd w=10u l=1.66u
XRo2 vdd outn vss rppd w=10u l=1.66u
*   50 ohm back-termination; 10u wide for 4 mA and 0.06% duty a sigma from rsh mismatch
Cw_op outp vss 10f
Cw_on outn vss 10f
*   estimated wire: pair drains and terminations to the pad, ~60 um of wide metal

.ends lane_driver
