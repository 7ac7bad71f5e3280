* AC-coupled CML VCO buffer

.subckt vco_buf vdd vss inp inn outp outn en ib

* tank coupling: 121 fF, 28 fF a side on the tank
XCc_p inp gp cap_cmim w=9u l=9u
XCc_n inn gn cap_cmim w=9u l=9u
* gate bias divider, 0.72 vdd: the tail keeps 0.2 V
XRt  vdd vcm vss rppd w=0.5u l=20u
XRb  vcm ts vss rppd w=0.5u l=52u
* vcm decoupling
XCcm vcm vss cap_cmim w=10u l=10u
* gate bias resistors, 20.8 kohm: 1 % of the tank's Q
XRb_p gp vcm vss rppd w=0.5u l=40u
XRb_n gn vcm vss rppd w=0.5u l=40u
* pair: 1 mA a side; small for the tank's load
XMp outn gp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMn outp gn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* loads, 293 ohm
XRl_p vdd outp vss rppd w=2u l=2u
XRl_n vdd outn vss rppd w=2u l=2u
* tail 34 x the diode: 2 mA (40 x ran 12 % high at 0.2 V of Vds)
XMtail tail ib ts vss sg13_lv_nmos w=68u l=0.26u ng=8 as=15.47p ad=12.92p ps=88.64u pd=71.04u
* mirror diode, source on ts like the tail
XMd  ib ib ts vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* enable under tail, diode and divider; 80u for 18 mV at 2 mA
XMen ts en vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

.ends vco_buf
