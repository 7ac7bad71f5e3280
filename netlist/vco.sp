* vco.sp: full-PMOS cross-coupled LC VCO of HAGLO (after De Astis et al., "A 5-GHz fully
* integrated full PMOS low-phase-noise LC VCO", IEEE JSSC 40(10), 2005): pMOS pair on a
* pMOS tail with a tail capacitor (the pair conducts in pulses, class-C like), inversion-mode
* pMOS varactors, a 5-bit binary cmim coarse bank and a 15-unit thermometer fine bank whose
* units ramp their capacitance through an RC.
* Ports (haglo.sp order)
*   vdd vss     1.2 V (1.14..1.26) and ground
*   outp outn   tank (coil centre tap at vss: 0 V DC, about +-0.5 V a side); loads: coil,
*               vco_buf coupling caps (40 fF a side), sspd main + dummy (2 x 15 fF a side)
*   vtune       0.25..0.95 V in use, from the loop filter; f falls as vtune rises; varactor
*               channels and wells only: loads the filter with about 0.4 pF, no DC current
*   en          CMOS, 1 = running, 0 = tail off
*   cb0..cb4    coarse band, binary, cb4 = MSB, 1 = capacitor in (lower f)
*   fb0..fb14   fine bank, thermometer, 1 = unit in (lower f); each ramps over about 1 us
*   ib          bias: the bias block SINKS 100 uA from the diode-connected pMOS here
* Budget at tt: about 7 mA from vdd, about 1 V peak differential, 3.55..4.55 GHz over the
*   32 bands, K_vco about 150 MHz/V, band step about 30 MHz, fine unit about 1 MHz.
*   54 MOS. Bench: bench/vco.sp.

*** Fine bank: 15 thermometer units. Unit j: fbj -> rppd (310 kohm) -> well node wj with
* a 4.5 pF cmim to vss: tau 1.4 us, so the unit's C ramps (10..90 %) over >= 1 us at the
* fast corner (bcs passives, -40 C; 1.5 us at tt, review finding R7); two small inversion-mode
* pMOS varactors, gate on the tank, S/D/well on wj (n-well, no n+ on the tank).
* w=0.5u l=0.42u: about 1.6 fF a side between well 0 and vdd = 0.8 fF differential, 1 MHz
* at 4 GHz. The rppd (w=0.5u l=600u) and the cmim (55u x 55u) set tau; the cmim's area
* dominates the bank (15 x 3000 um^2).
.subckt vco_fine outp outn fb w vss
XRf    fb w vss rppd w=0.5u l=600u
XCf    w vss cap_cmim w=55u l=55u
XMfp   w outp w w sg13_lv_pmos w=0.5u l=0.42u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfn   w outn w w sg13_lv_pmos w=0.5u l=0.42u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends vco_fine

.subckt vco vdd vss outp outn vtune en cb0 cb1 cb2 cb3 cb4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 ib

*** Bias: 100 uA diode, RC-filtered gate, 70:1 tail
* L=2u as the tail (flicker, matching); W=30u (3 x 10u, the tail's finger): Vsg 0.76 V at
* 100 uA (tt), so the bias block's sink keeps 0.44 V of headroom (4u put ib at -0.33 V).
XMdio  ib ib vdd vdd sg13_lv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* Rg/Cg: 10 kohm x 1.35 pF, corner 12 MHz: the bias block's noise is filtered off the tail
* gate above the loop bandwidth (the 1/f^2 region of the VCO).
XRg    ib ngt vss rppd w=1u l=40u
XCg    ngt vdd cap_cmim w=30u l=30u
* en = 0: pulls the tail gate to vdd (tail off, 0.11 mA left: bias, pull-ups, vb divider);
* W=2u: 56 mV drop with Rg's current through it; at en = 1 its gate is at vdd and it is off.
XMen   ngt en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Tail: L=2u for flicker (the pair up-converts tail noise at 2f0 and its 1/f); W = 85 x the
* diode (210 fingers of 10u, same finger as the diode): 7 mA; Vsg 0.76 V, Vsd 0.62 V at tt
* (tail node 0.58 V), so it stays saturated with 0.2 V of the pair's swing on the node.
XMtail tail ngt vdd vdd sg13_lv_pmos w=2100u l=2u ng=210 as=402p ad=399p ps=2200u pd=2180u
* Tail capacitor: 5.4 pF, 3.7 ohm at 2f0 = 8 GHz, well below the pair's 1/gm: the tail node
* holds the second harmonic, the pair conducts in pulses (De Astis, Sec. III) and the tail's
* noise at 2f0 is shunted.
XCtail tail vdd cap_cmim w=60u l=60u

*** Cross-coupled pair: drains on the tank, wells on the tail node (0.55 V mean): the drain
* junctions stay reverse biased except the top band's highest excursion (+0.55 V, ~0 V bias).
* W=320u: gm 33 mS a device at the balanced point (tt), >= 3 x 2/R_p at slow (R_p about
* 240 ohm loaded; 160u gave 2.9 x at tt); L=0.13u: least capacitance on the tank for that
* gm; 32 fingers of 10u, drains in the shared inner diffusions (smaller ad on the tank).
XMpp   outp outn tail tail sg13_lv_pmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XMpn   outn outp tail tail sg13_lv_pmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

*** Tank wires and fixed capacitance
* Estimated wire: 150 um of stacked top metal from the coil to the core and banks, 0.1 fF/um.
Cwp    outp vss 15f
Cwn    outn vss 15f
* Fixed cmim across the tank, 0.51 pF: puts the top band (code 0, vtune 0.25) at 4.55 GHz
* with 1 nH (the rest of the tank C is the pair, the banks, the varactors and the loads).
XCfix  outp outn cap_cmim w=18.4u l=18.4u

*** Varactors: inversion-mode pMOS, S/D/well at vtune (no n+ on the tank), in two sections
* whose C-V steps are staggered by 0.35 V so that K_vco stays flat over 0.25..0.95 V.
* Section A: gate on the tank (DC 0 V): its C rises over vtune 0.1..0.8 V.
* W*L = 14 um^2 a side (with section B: K_vco 120..165 MHz/V over the window at 4 GHz);
* L=0.5u keeps the channel R low (Q > 40) with a small overlap part; 8 fingers of 3.5u.
XMvap  vtune outp vtune vtune sg13_lv_pmos w=28u l=0.5u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
XMvan  vtune outn vtune vtune sg13_lv_pmos w=28u l=0.5u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
* Section B: gate AC-coupled to the tank and held at vb = 0.35 V DC: its C rises over vtune
* 0.45..1.15 V. Cc = 1 pF (26u x 26u), about 4 x the section's largest C, so the series
* loss of C change is about 20 %; Rb = 10 kohm: the gates' DC level, which the swing moves as
* the tank starts, settles in Rb*Cc = 11 ns (with 50 kohm it took about 100 ns, and the
* frequency drifted 1 MHz over the first 300 ns of a loop run: doc/failures.md); it loads the
* tank by 20 kohm differential (R_p about 1 % lower); noise corner Rb*Cc at 16 MHz.
XMvbp  vtune gbp vtune vtune sg13_lv_pmos w=28u l=0.5u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
XMvbn  vtune gbn vtune vtune sg13_lv_pmos w=28u l=0.5u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
XCcp   outp gbp cap_cmim w=26u l=26u
XCcn   outn gbn cap_cmim w=26u l=26u
XRbp   gbp vb vss rppd w=0.5u l=19u
XRbn   gbn vb vss rppd w=0.5u l=19u
* vb: rppd divider 17k/7k, 1.2 V x 7/24 = 0.35 V, 50 uA; 2.4 pF bypass: a 5 kohm source, so
* vb takes back the gates' start-up charge in 12 ns (a 10 uA divider took 60 ns); corner
* 13 MHz for the divider's noise and vdd's ripple on the section B gates.
XRv1   vdd vb vss rppd w=0.5u l=32.6u
XRv2   vb vss vss rppd w=0.5u l=13.4u
XCvb   vb vss cap_cmim w=40u l=40u

*** Coarse bank: bit k = a cmim from each tank side to a bottom plate; nMOS switch across the
* bottom plates; nMOS pull-downs hold the plates at vss when on; rppd pull-ups (120 kohm,
* 10 uA a side when on) hold them at vdd when off (switch junctions reverse biased by 1.2 V:
* least off C). Caps 60.6/112/214/418/827 fF a side (0.04 fF/um edge included): binary in
* their measured frequency change, since the fixed bottom-plate parasitics (pull-up, pull-
* down) take a larger part of the small bits; 28.6 MHz mean step at 4 GHz (1.5 % of C).
* Switch: 15u a unit in fingers of 7.5u (Ron about 30 ohm against the 28 fF in series: Q
* about 50 at 4 GHz; 6u gave Q 20 and cost 40 % of the amplitude at code 31), scaled with
* the bit; pull-downs w=0.5u l=0.13u (DC only, a few kohm against the 120 kohm pull-up).
XC0p   outp bp0 cap_cmim w=6.3u l=6.3u
XC0n   outn bn0 cap_cmim w=6.3u l=6.3u
XMs0   bp0 cb0 bn0 vss sg13_lv_nmos w=15u l=0.13u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMd0p  bp0 cb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd0n  bn0 cb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu0p  bp0 vdd vss rppd w=0.5u l=230u
XRu0n  bn0 vdd vss rppd w=0.5u l=230u

XC1p   outp bp1 cap_cmim w=8.59u l=8.59u
XC1n   outn bn1 cap_cmim w=8.59u l=8.59u
XMs1   bp1 cb1 bn1 vss sg13_lv_nmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMd1p  bp1 cb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd1n  bn1 cb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu1p  bp1 vdd vss rppd w=0.5u l=230u
XRu1n  bn1 vdd vss rppd w=0.5u l=230u

XC2p   outp bp2 cap_cmim w=11.9u l=11.9u
XC2n   outn bn2 cap_cmim w=11.9u l=11.9u
XMs2   bp2 cb2 bn2 vss sg13_lv_nmos w=60u l=0.13u ng=8 as=13.65p ad=11.4p ps=78.64u pd=63.04u
XMd2p  bp2 cb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd2n  bn2 cb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu2p  bp2 vdd vss rppd w=0.5u l=230u
XRu2n  bn2 vdd vss rppd w=0.5u l=230u

XC3p   outp bp3 cap_cmim w=16.65u l=16.65u
XC3n   outn bn3 cap_cmim w=16.65u l=16.65u
XMs3   bp3 cb3 bn3 vss sg13_lv_nmos w=120u l=0.13u ng=16 as=25.05p ad=22.8p ps=141.7u pd=126.1u
XMd3p  bp3 cb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd3n  bn3 cb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu3p  bp3 vdd vss rppd w=0.5u l=230u
XRu3n  bn3 vdd vss rppd w=0.5u l=230u

XC4p   outp bp4 cap_cmim w=23.43u l=23.43u
XC4n   outn bn4 cap_cmim w=23.43u l=23.43u
XMs4   bp4 cb4 bn4 vss sg13_lv_nmos w=240u l=0.13u ng=32 as=47.85p ad=45.6p ps=267.8u pd=252.2u
XMd4p  bp4 cb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd4n  bn4 cb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu4p  bp4 vdd vss rppd w=0.5u l=230u
XRu4n  bn4 vdd vss rppd w=0.5u l=230u

*** Fine bank: 15 units of vco_fine (above)
XF0    outp outn fb0  w0  vss vco_fine
XF1    outp outn fb1  w1  vss vco_fine
XF2    outp outn fb2  w2  vss vco_fine
XF3    outp outn fb3  w3  vss vco_fine
XF4    outp outn fb4  w4  vss vco_fine
XF5    outp outn fb5  w5  vss vco_fine
XF6    outp outn fb6  w6  vss vco_fine
XF7    outp outn fb7  w7  vss vco_fine
XF8    outp outn fb8  w8  vss vco_fine
XF9    outp outn fb9  w9  vss vco_fine
XF10   outp outn fb10 w10 vss vco_fine
XF11   outp outn fb11 w11 vss vco_fine
XF12   outp outn fb12 w12 vss vco_fine
XF13   outp outn fb13 w13 vss vco_fine
XF14   outp outn fb14 w14 vss vco_fine
.ends vco
