* Constant-gm bias with PTAT tap

.subckt bias vdd vss pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp

*** constant-gm core, K = 4, 25 uA a leg
* L=2u in every mirror for output R and matching; one finger width a family
* W/L 2: strong inversion, where the constant-gm law holds
XMn1   nb nb vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* K = 4: 8 fingers of Mn1's
XMn2   pb nb ns vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* R0, 5.2 kohm; w=2u for matching
XR0    ns vss vss rppd w=2u l=40u
* pMOS diode and its twin, 5 x 2.4u/2u
XMp1   nb pb vdd vdd sg13_lv_pmos w=12u l=2u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
XMp2   pb pb vdd vdd sg13_lv_pmos w=12u l=2u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
* mirror gate decoupling, 0.6 pF each
XCpb   pb vdd cap_cmim w=20u l=20u
XCnb   nb vss cap_cmim w=20u l=20u
* estimated wire: pb 80 um, nb 50 um
Cwpb   pb vdd 15f
Cwnb   nb vss 10f

*** outputs, one mirror a consumer
* VCO sink, PTAT share, 62.5 uA; no cascode, the VCO's diode follows vdd
XMvco  ib_vco nb vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
* 50 uA sources; no room for a cascode at 1.14 V
XMbuf  ib_buf pb vdd vdd sg13_lv_pmos w=24u l=2u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
XMdiv  ib_div pb vdd vdd sg13_lv_pmos w=24u l=2u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
XMcvt  ib_cvt pb vdd vdd sg13_lv_pmos w=24u l=2u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
XMdrv  ib_drv pb vdd vdd sg13_lv_pmos w=24u l=2u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
* 10 uA sources
XMss   ib_ss pb vdd vdd sg13_lv_pmos w=4.8u l=2u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XMfll  ib_fll pb vdd vdd sg13_lv_pmos w=4.8u l=2u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XMcmp  ib_cmp pb vdd vdd sg13_lv_pmos w=4.8u l=2u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u

*** PTAT core, K = 8, 4.4 uA a leg
* moderate inversion: Vgs 0.2 V at 125 C keeps Vds > 4 kT/q
XMn3   nb2 nb2 vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* K = 8
XMn4   x4 nb2 ns2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* cascode on nb: Mn4's Vds next to Mn3's, supply rejection
XMc4   pb2 nb x4 vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* R1, 15.6 kohm; the width of R2, so R2/R1 holds
XR1    ns2 vss vss rppd w=0.5u l=30u
XMp3   nb2 pb2 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp4   pb2 pb2 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* vptat source, 13 uA into R2
XMp5   vptat pb2 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* R2, 45.8 kohm: 0.60 V at 27 C
XR2    vptat vss vss rppd w=0.5u l=88u
* holds vptat against comparator kickback
XCvp   vptat vss cap_cmim w=10u l=10u

*** V_GS/R leg, 5 uA: the VCO's falling share
* ib_vco 62.5 % PTAT, 37.5 % V_GS/R: the tank's C follows the tail current
* W/L 1: V_GS 0.40 V at 27 C, -0.3 mV/C; a wider Mr1 leaks in pd
XMr1   rd rg vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* R3, 76 kohm: I = V_GS(Mr1)/R3
XR3    rg vss vss rppd w=0.5u l=146u
* follower closes the loop
XMr2   rp rd rg vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x 10u: low Vsg keeps Mr2 saturated at 1.14 V, -40 C
XMp6   rp rp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMp7   rd rp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* loop's dominant pole, 1 pF
XCrd   rd vss cap_cmim w=26u l=26u
* VCO sink, V_GS/R share: 8 x Mr1, 40 uA
XMvco2 ib_vco rg vss vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

*** start-up, kicked by pdb, released by the run detector
* 37 fF: about 20 x st's own C
XCst   pdb st cap_cmim w=5u l=5u
* pull both cores on while st is high
XMs1   pb st vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the leg's kick; weak, or ib_vco overshoots
XMs1c  rp st vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs1b  pb2 st vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* run detector: st discharged once nb and vptat are up
XMs3   st nb sx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3b  sx vptat vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* st held at 0 during pd; weak, so Cst keeps its charge
XMscl  st pd vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

*** power-down
* pdb inverter
XMipn  pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMipp  pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* core gates clamped: nMOS gates low, pMOS gates high
XMpd1  nb pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd2  nb2 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd3  rg pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd4  rd pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpu1  pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpu2  pb2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpu3  rp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends bias
