* Dead-zone current pump of the frequency-locked helper

.subckt fll_pump vdd vss up dn en out act act_clr ib

* bias diode, 10 uA
* W/L 4: near weak inversion, so the sink stays saturated down to out = 0.25 V
XMib   ib   ib  vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* leg into the pMOS diode
XMleg  leg_d ib vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMleg_en pb en leg_d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb   pb   pb  vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
* en = 0: sourcing mirror hard off
XMpb_off pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dead-zone timer: NOR of up and dn on an RC
* precharge: two stacks in opposite order, so the same middle-node capacitance joins tm
* whichever input starts the timer (one stack made DZ 0.2 ns longer for up than for dn);
* 2u each: tm recovers against the feedback within 0.3 ns at ss, 1.14 V, -40 C
XMt_pu1 tm_x1 up  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt_pd1 tm    dn  tm_x1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt_pd2 tm_x2 dn  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt_pu2 tm    up  tm_x2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* discharge through rppd, not a mirrored current: the bias current rises 1.9x
* from -40 C to 125 C, and a current-timed DZ fell with it from 2.7 to 1.4 ns
XRtm   tm   t_s vss rppd w=0.5u l=85u
* start switches below the resistor, so they see a full Vgs and no threshold enters DZ
XMt_nu t_s  up  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt_nd t_s  dn  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCtm   tm   vss cap_cmim w=5u l=5u
* weak feedback: tm snaps low once fire rises
XMt_fb tm   fire vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* threshold inverter, trip near 0.55 vdd
XMth_p fire tm  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMth_n fire tm  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfb_p fireb fire vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfb_n fireb fire vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdb_p dnb  dn  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb_n dnb  dn  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sourcing stack: dn, not up, fire
* 12.5 uA DC; the gate kick at its start brings it to about 15 uA over a pulse
XMsr_i sr_a pb  vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMsr_f sr_b fireb sr_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsr_d sr_c dnb sr_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* not-up switch at out: nodes above it wait at out, no charge step
XMsr_u out  up  sr_c vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sinking stack: up, not dn, en, fire
XMsk_u out  up  sk_a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsk_d sk_a dnb sk_b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsk_e sk_b en  sk_c vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsk_f sk_c fire sk_d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 15 uA
XMsk_i sk_d ib  vss vss sg13_lv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* bias decoupling
* 600 fF: a 2 fC kick at each start moves ib by 3 mV
XCib   ib   vss cap_cmim w=20u l=20u
XCpb   pb   vdd cap_cmim w=12u l=12u

* act latch: set by fire, cleared by act_clr
* set 1.5u against clear 1u: clear wins while both are on
XMl_set act fireb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMl_clr act act_clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper: weak, yet it resolves a runt set in a few ns
XMl_kp act actb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl_kn act actb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl_ip actb act vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMl_in actb act vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends fll_pump
