* CML master-slave divide-by-2

.subckt cml_div2 vdd vss inp inn outp outn en ib

* clock coupling
* 96 fF against about 60 fF of clock gate: passes 0.6 of bufp/bufn, high pass near 50 MHz
XCc_p inp ckp cap_cmim w=8u l=8u
XCc_n inn ckn cap_cmim w=8u l=8u

* clock bias at 0.72 vdd
* leaves the tails about 0.2 V of Vds (0.6 vdd put them in triode)
XRt  vdd vcm vss rppd w=0.5u l=21u
* bottom returns to ts, so en = 0 stops it
XRb  vcm ts vss rppd w=0.5u l=54u
XCcm vcm vss cap_cmim w=10u l=10u
XRb_p ckp vcm vss rppd w=0.5u l=40u
XRb_n ckn vcm vss rppd w=0.5u l=40u

* master latch, tracks while ckp is high
XMmt_p mn outn xm_t vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMmt_n mp outp xm_t vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* hold pair twice the track pair: at ff, 1.14 V, 125 C the clock pair steers only
* part of the current, and 12u left the balanced state stable (no division)
XMmh_p mn mp xm_h vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMmh_n mp mn xm_h vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMmc_p xm_t ckp tm vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMmc_n xm_h ckn tm vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* loads: 451 ohm, 0.45 V step at 1 mA
XRm_p vdd mp vss rppd w=2u l=3.2u
XRm_n vdd mn vss rppd w=2u l=3.2u

* slave latch, tracks while ckn is high
XMst_p outn mp xs_t vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMst_n outp mn xs_t vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMsh_p outn outp xs_h vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMsh_n outp outn xs_h vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMsc_p xs_t ckn tsl vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMsc_n xs_h ckp tsl vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XRs_p vdd outp vss rppd w=2u l=3.2u
XRs_n vdd outn vss rppd w=2u l=3.2u

* tails, 18:1 mirror of the diode
XMtm tm  ib ts vss sg13_lv_nmos w=36u l=0.26u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XMts tsl ib ts vss sg13_lv_nmos w=36u l=0.26u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XMd  ib ib ts vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable
* 80u: 17 mV at 2 mA, shared by diode and tails so the ratio holds
XMen ts en vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

.ends cml_div2
