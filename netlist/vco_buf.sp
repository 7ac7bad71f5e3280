* vco_buf.sp: AC-coupled CML buffer between the VCO tank and its loads (cml_div2, lane_driver).
* Ports: vdd vss inp inn outp outn en ib
*   inp inn    tankp/tankn: 0 V DC, about +-0.5 V a side at 3.55..4.55 GHz; adds 28 fF a side
*              to the tank (bench cin_ff; allowance 40 fF)
*   outp outn  bufp/bufn: CML, rppd loads to vdd, CM = vdd - Itail*Rl/2 = vdd - 0.29 V,
*              0.32 V peak a side (a resistor load cannot rise above vdd, so the peak a side
*              is at most vdd - CM: 0.4 V at vdd - 0.25 V is out of reach), into cml_div2
*              (AC-coupled there) and the lane_driver's nMOS pair (about 25 fF a side, DC)
*   en         1 = on; 0 = tail, mirror diode and gate-bias divider off (no current)
*   ib         50 uA sourced by bias into the diode XMd; the tail mirrors it 34:1 (2 mA)
* Budget: 2 mA from vdd (2.4 mW), 5 MOS. Bench: bench/vco_buf.sp.

.subckt vco_buf vdd vss inp inn outp outn en ib

* Coupling from the tank: 121 fF in series with the pair's gate (about 35 fF) loads the tank with
* 28 fF a side (bench: cin_ff) and passes 0.78 of its swing; the high pass with Rb is near 50 MHz.
XCc_p inp gp cap_cmim w=9u l=9u
XCc_n inn gn cap_cmim w=9u l=9u

* Gate bias: rppd divider vdd -> vcm -> ts puts the pair's gates at 0.72 vdd (0.87 V at tt), so
* that the tail keeps about 0.2 V of Vds at the zero crossings (its knee is soft: 0.69 vdd gave
* 3 % less current at slow); 32 uA, off with en.
XRt  vdd vcm vss rppd w=0.5u l=20u
* 10.5 kohm: top of the divider.
XRb  vcm ts vss rppd w=0.5u l=52u
* 26.7 kohm: bottom of the divider, returns to ts so that en = 0 stops it.
XCcm vcm vss cap_cmim w=10u l=10u
* 150 fF: holds vcm against the 2f ripple the gates couple into the bias resistors.
XRb_p gp vcm vss rppd w=0.5u l=40u
XRb_n gn vcm vss rppd w=0.5u l=40u
* 20.8 kohm each: a 20 kohm shunt across the tank (behind 330 ohm of Cc) costs 1% of its Q.

* Pair: 20 um for gm at 1 mA a side (Vgs 0.63 V), small enough to keep the input capacitance low;
* L = 0.13 um for speed (fT), 4 fingers of 5 um.
XMp outn gp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMn outp gn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Loads: 293 ohm (2 mA x 293 ohm = 0.59 V differential step), w = 2 um for 1 mA/um of rppd.
XRl_p vdd outp vss rppd w=2u l=2u
XRl_n vdd outn vss rppd w=2u l=2u

* Tail: 34 x XMd (68 um, 8 fingers), L = 0.26 um like the diode; at its 0.2 V of Vds and the 2f
* ripple on its drain it gives 2.0 mA from 53 uA at tt (40 x gave 2.25 mA). Vdsat about 0.12 V.
XMtail tail ib ts vss sg13_lv_nmos w=68u l=0.26u ng=8 as=15.47p ad=12.92p ps=88.64u pd=71.04u
* Diode: 2 um / 0.26 um takes the 50 uA at Vgs 0.55 V (tt); its source on ts, like the tail's.
XMd  ib ib ts vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Enable: one switch under tail, diode and divider (they share ts); 80 um gives about 18 mV at
* 2 mA (40 um gave 36 mV of the tail's headroom), the same for diode and tail, so the mirror ratio
* holds. en = 0 opens ts: no current (ib then floats up to the bias mirror's vdd).
XMen ts en vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

.ends vco_buf
