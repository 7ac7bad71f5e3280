* Full-PMOS LC VCO

* fine unit: rppd and cmim slew the well; two inversion-mode pMOS varactors
.subckt vco_fine outp outn fb w vss
* 458 kohm x 4.5 pF: tau 2.0 us, so the unit's C ramps over more than 1 us at fast
XRf    fb w vss rppd w=0.5u l=880u
XCf    w vss cap_cmim w=55u l=55u
* 0.8 fF differential: about 1 MHz at 4 GHz
XMfp   w outp w w sg13_lv_pmos w=0.5u l=0.42u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfn   w outn w w sg13_lv_pmos w=0.5u l=0.42u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends vco_fine

.subckt vco vdd vss outp outn vtune en cb0 cb1 cb2 cb3 cb4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 ib

*** bias
* 3 x 10u: Vsg 0.76 V at 100 uA, leaving the bias sink its headroom
XMdio  ib ib vdd vdd sg13_lv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* gate filter, 26 kHz at tt (19 to 30 kHz): 75 kohm into 30 pF of cmim and the tail's and keeper's gates
* (about 57 pF); it takes the diode's and the bias current's flicker off the tail. R no larger:
* the gates' tunnelling current (40 to 80 nA) drops I x R, and differs by 10 to 20 nA between
* standby and running
XRg    ib ngt vss rppd w=0.5u l=144u
XCg1   ngt vdd cap_cmim w=100u l=100u
XCg2   ngt vdd cap_cmim w=100u l=100u
* tail: 70 x the diode, 7 mA; L=2u for flicker
XMtail td ngt vdd vdd sg13_lv_pmos w=2100u l=2u ng=210 as=402p ad=399p ps=2200u pd=2180u
* enable: the gate stays at its bias through standby; the drain switch stops the current
XMenn  enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMenp  enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrn   enr enb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMrp   enr enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* nMOS: its Vgs is about 0.65 V where a pMOS here gets only the drain's 0.7 V
XMsw   td enr tail vss sg13_lv_nmos w=1000u l=0.13u ng=100 as=192p ad=190p ps=1048u pd=1038u
* keeper: a third of the tail's gate area, its channel on while the tail runs, so the gate's
* charge holds when the tail leaves triode (else the gate steps 140 mV at wake)
XMkeep enr ngt enr vdd sg13_lv_pmos w=710u l=2u ng=71 as=136p ad=135p ps=745u pd=738u
* tail capacitor: 3.7 ohm at 2f0, the pair conducts in pulses
XCtail tail vdd cap_cmim w=60u l=60u

*** cross-coupled pair
* wells on the tail node; 480u for gm >= 3 x 2/R_p at slow, where the coil's
* Q is 7.4; L=0.13u for least C
XMpp   outp outn tail tail sg13_lv_pmos w=480u l=0.13u ng=48 as=94.2p ad=91.2p ps=518.84u pd=498.24u
XMpn   outn outp tail tail sg13_lv_pmos w=480u l=0.13u ng=48 as=94.2p ad=91.2p ps=518.84u pd=498.24u

*** tank wires and fixed capacitance
* estimated wire: 150 um of top metal
Cwp    outp vss 15f
Cwn    outn vss 15f
* fixed cmim: sets the top band
XCfix  outp outn cap_cmim w=14.5u l=14.5u

*** varactors, two sections staggered by 0.35 V
* section A: gate on the tank
XMvap  vtune outp vtune vtune sg13_lv_pmos w=28u l=0.5u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
XMvan  vtune outn vtune vtune sg13_lv_pmos w=28u l=0.5u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
* section B: gate AC-coupled, held at vb
XMvbp  vtune gbp vtune vtune sg13_lv_pmos w=28u l=0.5u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
XMvbn  vtune gbn vtune vtune sg13_lv_pmos w=28u l=0.5u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
* 1 pF: about 4 x the section's largest C
XCcp   outp gbp cap_cmim w=26u l=26u
XCcn   outn gbn cap_cmim w=26u l=26u
* 10 kohm: gate level settles in 11 ns after start
XRbp   gbp vb vss rppd w=0.5u l=19u
XRbn   gbn vb vss rppd w=0.5u l=19u
* vb divider, 0.35 V, 50 uA: a 5 kohm source
XRv1   vdd vb vss rppd w=0.5u l=32.6u
XRv2   vb vss vss rppd w=0.5u l=13.4u
* vb bypass, 13 MHz
XCvb   vb vss cap_cmim w=40u l=40u

*** coarse bank, binary, 1 = cap in
* caps sized from each bit's measured step; switch 15u a unit for Q about 50;
* 120 kohm pull-ups hold the plates at vdd when off (least off C)
* bit 0
XC0p   outp bp0 cap_cmim w=6.3u l=6.3u
XC0n   outn bn0 cap_cmim w=6.3u l=6.3u
XMs0   bp0 cb0 bn0 vss sg13_lv_nmos w=15u l=0.13u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMd0p  bp0 cb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd0n  bn0 cb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu0p  bp0 vdd vss rppd w=0.5u l=230u
XRu0n  bn0 vdd vss rppd w=0.5u l=230u
* bit 1
XC1p   outp bp1 cap_cmim w=8.59u l=8.59u
XC1n   outn bn1 cap_cmim w=8.59u l=8.59u
XMs1   bp1 cb1 bn1 vss sg13_lv_nmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMd1p  bp1 cb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd1n  bn1 cb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu1p  bp1 vdd vss rppd w=0.5u l=230u
XRu1n  bn1 vdd vss rppd w=0.5u l=230u
* bit 2
XC2p   outp bp2 cap_cmim w=11.9u l=11.9u
XC2n   outn bn2 cap_cmim w=11.9u l=11.9u
XMs2   bp2 cb2 bn2 vss sg13_lv_nmos w=60u l=0.13u ng=8 as=13.65p ad=11.4p ps=78.64u pd=63.04u
XMd2p  bp2 cb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd2n  bn2 cb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu2p  bp2 vdd vss rppd w=0.5u l=230u
XRu2n  bn2 vdd vss rppd w=0.5u l=230u
* bit 3
XC3p   outp bp3 cap_cmim w=16.65u l=16.65u
XC3n   outn bn3 cap_cmim w=16.65u l=16.65u
XMs3   bp3 cb3 bn3 vss sg13_lv_nmos w=120u l=0.13u ng=16 as=25.05p ad=22.8p ps=141.7u pd=126.1u
XMd3p  bp3 cb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd3n  bn3 cb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu3p  bp3 vdd vss rppd w=0.5u l=230u
XRu3n  bn3 vdd vss rppd w=0.5u l=230u
* bit 4
XC4p   outp bp4 cap_cmim w=23.43u l=23.43u
XC4n   outn bn4 cap_cmim w=23.43u l=23.43u
XMs4   bp4 cb4 bn4 vss sg13_lv_nmos w=240u l=0.13u ng=32 as=47.85p ad=45.6p ps=267.8u pd=252.2u
XMd4p  bp4 cb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd4n  bn4 cb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu4p  bp4 vdd vss rppd w=0.5u l=230u
XRu4n  bn4 vdd vss rppd w=0.5u l=230u

*** fine bank, thermometer, 1 = unit in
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
