* cml_div2.sp: CML master-slave divide-by-2 (two CML latches) of the VCO clock.
* Ports: vdd vss inp inn outp outn en ib
*   inp inn    bufp/bufn from vco_buf: CML, about 0.3 V peak a side, 3.5..4.6 GHz (divides up to
*              6.5 GHz at slow); AC-coupled here
*   outp outn  d2p/d2n: CML, rppd loads to vdd, 0.43 V step (0.33 V at slow, 4.6 GHz), CM about
*              vdd - 0.22 V, 1.75..2.3 GHz, into the cml2cmos input pair (gates, a few fF a side)
*   en         1 = on; 0 = tails, diode and clock-bias divider off (no current)
*   ib         50 uA sourced by bias into the diode XMd; each latch's tail mirrors it 18:1 (1 mA)
* Budget: 2 mA from vdd (2.4 mW), 16 MOS. Bench: bench/cml_div2.sp.

.subckt cml_div2 vdd vss inp inn outp outn en ib

* Clock coupling: 96 fF against about 60 fF on the clock gate (16 um pair with its Miller part,
* Rb's own capacitance) passes 0.6 of bufp/bufn; the high pass with Rb is near 50 MHz.
XCc_p inp ckp cap_cmim w=8u l=8u
XCc_n inn ckn cap_cmim w=8u l=8u

* Clock bias: rppd divider vdd -> vcm -> ts at 0.72 vdd (0.87 V at tt): the clock pair's sources
* sit about 0.2 V above ts, which is the tail's Vds (0.6 vdd left the tail at 0.11 V, in triode,
* and 10 % short of current); 30 uA, off with en.
XRt  vdd vcm vss rppd w=0.5u l=21u
* 11.1 kohm: top of the divider.
XRb  vcm ts vss rppd w=0.5u l=54u
* 28.2 kohm: bottom, returns to ts so that en = 0 stops it.
XCcm vcm vss cap_cmim w=10u l=10u
* 150 fF: holds vcm against the ripple the clock gates couple into Rb_p/Rb_n.
XRb_p ckp vcm vss rppd w=0.5u l=40u
XRb_n ckn vcm vss rppd w=0.5u l=40u
* 20.8 kohm each: loads bufp/bufn with 20 kohm behind Cc, nothing beside their 293 ohm loads.

* Master latch (tracks while ckp is high): D = slave's inverted output (outn, outp), Q = mp/mn.
* Track pair: 12 um for about 8 mS at 1 mA, so the latch follows inside a quarter period at 4.6 GHz;
* at 80 uA/um its Vgs (0.7 V) leaves the clock pair's drain near 0.45 V (tt).
XMmt_p mn outn xm_t vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMmt_n mp outp xm_t vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* Hold pair: 12 um, gm x Rl about 3 > 1 for regeneration, cross-coupled on mp/mn.
XMmh_p mn mp xm_h vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMmh_n mp mn xm_h vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* Clock pair: 16 um steers the full 1 mA with 0.2 V peak of clock at its gate.
XMmc_p xm_t ckp tm vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMmc_n xm_h ckn tm vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* Loads: 451 ohm x 1 mA = 0.45 V step; w = 2 um keeps rppd at 0.5 mA/um.
XRm_p vdd mp vss rppd w=2u l=3.2u
XRm_n vdd mn vss rppd w=2u l=3.2u

* Slave latch (tracks while ckn is high): D = mp/mn, Q = outp/outn, the block's outputs.
XMst_p outn mp xs_t vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMst_n outp mn xs_t vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMsh_p outn outp xs_h vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMsh_n outp outn xs_h vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMsc_p xs_t ckn tsl vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMsc_n xs_h ckp tsl vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XRs_p vdd outp vss rppd w=2u l=3.2u
XRs_n vdd outn vss rppd w=2u l=3.2u

* Tails: 18 x XMd (36 um / 0.26 um, like the diode): 1 mA each at 0.19 V of Vds (tt), 2.0 mA in all
* (20 x gave 2.25 mA once the clock bias and the switch left the tails their headroom).
XMtm tm  ib ts vss sg13_lv_nmos w=36u l=0.26u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XMts tsl ib ts vss sg13_lv_nmos w=36u l=0.26u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
* Diode: 2 um / 0.26 um takes the 50 uA at Vgs 0.55 V (tt); its source on ts, like the tails'.
XMd  ib ib ts vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Enable: one switch under tails, diode and divider (they share ts); 80 um gives about 17 mV at
* 2 mA (40 um took 35 mV of the tails' headroom), the same for diode and tails. en = 0 opens ts:
* no current (ib then floats up to the bias mirror's vdd).
XMen ts en vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

.ends cml_div2
