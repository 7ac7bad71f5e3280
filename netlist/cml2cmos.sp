* cml2cmos.sp: CML to rail-to-rail CMOS converter for the divided clock: a differential pair
* with a mirror load (tail from ib), then an AC-coupled, self-biased inverter and a driver.
* Ports: vdd vss inp inn out en ib
*   inp inn    d2p/d2n from cml_div2: CML, 0.43 V step (0.33 V at slow), CM about vdd - 0.22 V,
*              1.75..2.3 GHz, DC-coupled into the input pair's gates (a few fF a side)
*   out        clk2g: CMOS 0/vdd, duty 47.8..50.7 % (corners, 1.75..2.3 GHz), into tspc_div8 (5 fF)
*   en         1 = on; 0 = tail, diode and inverter 1 off, out held low (no current)
*   ib         50 uA sourced by bias into the diode XMd; the tail mirrors it 4:1
* Budget: 0.29 mA from vdd at 2 GHz (0.35 mW), 11 MOS. Bench: bench/cml2cmos.sp.

.subckt cml2cmos vdd vss inp inn out en ib

* Input pair: 4 um at 200 uA (50 uA/um) switches fully with 0.2 V of differential input; its
* gates sit at the divider's CM (about 0.97 V), its sources near 0.3 V: the tail stays saturated.
XMp  xa inp tl vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn  a  inn tl vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Mirror load: 6 um pMOS (about 2.5 x weaker a um than the nMOS) puts the diode xa near
* vdd - 0.6 V at 200 uA; a swings 0.2..1.2 V, pulled up and down by the same 200 uA.
XMld xa xa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMlo a  xa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Tail: 4 x XMd (8 um / 0.26 um, like the diode), 200 uA: a slews at 200 uA / 8 fF = 25 V/ns;
* 6 x (300 uA) shifted the duty at every corner alike and did not narrow its spread.
XMtail tl ib ts vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Diode: 2 um / 0.26 um takes the 50 uA at Vgs 0.55 V (tt); its source on ts, like the tail's.
XMd  ib ib ts vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Enable: 8 um switch under tail, diode and inverter 1 (about 15 mV at 0.25 mA, the same for
* diode and tail). en = 0 opens ts: no current; b rises, out falls.
XMen ts en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Inverter 1, AC-coupled from a and self-biased through Rf: its input rests where the mean of b
* equals it, so b crosses on a's mean rather than on a fixed threshold. That holds the duty
* to 47.8..50.7 % over the corners, where a DC-coupled inverter gave 47.6..54.7 %.
XCa a ai cap_cmim w=6u l=6u
* 54 fF: about 5 x inverter 1's gate, so ai keeps 0.85 of a's swing.
XRf b ai vss rppd w=0.5u l=100u
* 52 kohm: 1/(2 pi Rf Ca) = 57 MHz, far below 1.75 GHz; its loading of b is negligible.
XMi1n b ai ts vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 um: small, so a sees little load; source on ts, so that en = 0 stops its resting current.
XMi1p b ai vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um: pMOS 2 x nMOS centres the duty at tt (4 x gave 46 %, 6 x 44 %).
* Inverter 2 (driver): 2 um / 4 um drives tspc_div8's 5 fF plus wire with about 20 ps edges.
XMi2n out b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi2p out b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends cml2cmos
