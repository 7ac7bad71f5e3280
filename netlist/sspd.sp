* Sub-sampling phase detector and pump

.subckt sspd vdd vss vcop vcon ref refb pulse gear en out ib

* hold common mode and tail reference: ib through a pair-like diode on the tail's diode,
* so the pair's sources sit one tail Vgs above vss at every corner
XMr   ib ib gb vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u   $ 1.7 uA/um, weak: holds the pair out of triode at ss, -40 C
XMref gb gb vss vss sg13_lv_nmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u   $ 10 uA; tails 60u: x8.6
XCgb  gb vss cap_cmim w=6u l=6u
XCib  ib vss cap_cmim w=4u l=4u           $ 24 fF only: ib settles in a cycle

* main sampler, p side
XCcmp smp vcop cap_cmim w=2.7u l=2.9u     $ 11.7 fF: with the drawn hold node's 8 to 9 fF it halves the held swing, so the pair keeps its headroom at the clip
XRbmp smp ib vss rppd w=0.5u l=15u        $ 8 kohm: the node forgets the last sample within the track
XMsmpn hp ref smp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsmpp hp refb smp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* main sampler, n side
XCcmn smn vcon cap_cmim w=2.7u l=2.9u
XRbmn smn ib vss rppd w=0.5u l=15u
XMsmnn hn ref smn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsmnp hn refb smn vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* dummy sampler, p side
XCcdp sdp vcop cap_cmim w=2.7u l=2.9u
XRbdp sdp ib vss rppd w=0.5u l=15u
XMsdpn hdp refb sdp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsdpp hdp ref sdp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* hold load: a gate equal to the pair's
XMhdp vss hdp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u

* dummy sampler, n side
XCcdn sdn vcon cap_cmim w=2.7u l=2.9u
XRbdn sdn ib vss rppd w=0.5u l=15u
XMsdnn hdn refb sdn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsdnp hdn ref sdn vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* hold load: a gate equal to the pair's
XMhdn vss hdn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u

* degenerated pair: g_m = 2/(R_deg + 2/g_m1), R_deg of the filter's rppd
XM1   x1 hp s1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XM2   x2 hn s2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XRdeg s1 s2 vss rppd w=0.5u l=13.5u       $ 7.0 kohm: sets K_pd; the filter's rppd, so K_pd x R tracks

* tails, always on: 70 uA each at tt, 27 C (57 slow, 83 fast), 0.49 V over R_deg at tt
XMt1  s1 gb te vss sg13_lv_nmos w=60u l=0.5u ng=8 as=10.2p ad=10.2p ps=69u pd=69u
XMt2  s2 gb te vss sg13_lv_nmos w=60u l=0.5u ng=8 as=10.2p ad=10.2p ps=69u pd=69u
XMen  te en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=19u pd=19u   $ 10 mV at 190 uA

* steering: to the mirrors while pulse is high, else to a dump diode; the pair never turns
* off, so its sources and the hold nodes see no switching; 20u keeps x1 up at slow.
* Its own buffer: pulse sees 3 um of gate, and the window is pulse's width at 0.45 vdd
XMpan pa pulse vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 2:1 n over p: flips at 0.44..0.46 vdd
XMpap pa pulse vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpsn ps pa vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ drives 40 um of switch gate
XMpsp ps pa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMpin pulseb ps vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ the dump's gate, one stage after ps
XMpip pulseb ps vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XMst1 d1 ps x1 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=25u pd=25u
XMsd1 dd pulseb x1 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=25u pd=25u
XMst2 d2 ps x2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=25u pd=25u
XMsd2 dd pulseb x2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=25u pd=25u
XMPd  dd dd vdd vdd sg13_lv_pmos w=36u l=0.5u ng=6 as=6.1p ad=6.1p ps=42u pd=42u   $ near d1's level, so x1 barely moves

* keep-alive sinks: 6 uA keeps the mirrors on between pulses (99 % of the charge in 10 ns)
XMk1  d1 gb te vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk2  d2 gb te vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gear select: a pMOS-heavy first stage, so the legs leave out early in gear's fall
XMg1p g1 gear vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMg1n g1 gear vss vss sg13_lv_nmos w=0.15u l=3u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u   $ weak: g1 flips near vdd - |Vtp|
XMg2n g2 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg2p g2 g1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg3n g3 g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg3p g3 g2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgcn gearc g3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgcp gearc g3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgbn gearb gearc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgbp gearb gearc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgdn gd gearb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgdp gd gearb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* source mirror: 52.7:6 into out, 52.7:60 with gear (the switch's drop takes the tenth)
XMP1  d1 d1 vdd vdd sg13_lv_pmos w=52.7u l=1u ng=9 as=8.96p ad=8.96p ps=60.2u pd=60.2u   $ Vsg 0.55 V at the clip; 52.7u against the legs: the loop's bandwidth centred in 2.9..5.2 MHz
XMP1o out d1 vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP1g c1 d1 vp1 vdd sg13_lv_pmos w=54u l=1u ng=9 as=9.2p ad=9.2p ps=62u pd=62u
XMsp1 vp1 gearb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=19u pd=19u

* source gear leg's drain: off out before its source opens, so vp1's charge stays off out;
* in gear 0 it rests on d1, which holds the open switch in reverse Vgs
XMo1n c1 gearc out vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo1p c1 gearb out vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMh1  c1 gd d1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink mirrors: 52.7:57.4 into a3, then 10:1 into out, 10:10 with gear. The nMOS stage is a
* self-biased cascode: its bottom devices all sit at e3's Vds, so its ratio holds with the
* current
XMP2  d2 d2 vdd vdd sg13_lv_pmos w=52.7u l=1u ng=9 as=8.96p ad=8.96p ps=60.2u pd=60.2u   $ as XMP1
XMP2o a3 d2 vdd vdd sg13_lv_pmos w=57.4u l=1u ng=10 as=9.8p ad=9.8p ps=66u pd=66u   $ under 10 x XMP1o: a3 sits below out, so its Vsd is the larger; sets the offset's level
XRc3  a3 d3 vss rppd w=1u l=11.5u         $ 3 kohm: lifts the cascodes' gates with the current; a3's rise trims this side as the mean current grows with temperature
XMN3c d3 a3 e3 vss sg13_lv_nmos w=10u l=0.5u ng=10 as=1.7p ad=1.7p ps=14.4u pd=14.4u   $ holds e3 at Vgs(XMN3) + I R - Vgs(XMN3c)
XMN3  e3 d3 vss vss sg13_lv_nmos w=10u l=1u ng=10 as=1.7p ad=1.7p ps=14.4u pd=14.4u
XMN3o e3o d3 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3p out a3 e3o vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ out's cascode: e3o follows e3, whatever out does
XMN3g f3 d3 vn3 vss sg13_lv_nmos w=9u l=1u ng=9 as=1.53p ad=1.53p ps=13.06u pd=13.06u
XMN3q c3 a3 f3 vss sg13_lv_nmos w=9u l=0.5u ng=9 as=1.53p ad=1.53p ps=13.06u pd=13.06u   $ the gear leg's cascode
XMsn3 vn3 gearc vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u

* sink gear leg's drain: as the source leg's, resting on a3 in gear 0
XMo3n c3 gearc out vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo3p c3 gearb out vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMh3  c3 gearb a3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends sspd
