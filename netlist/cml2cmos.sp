* CML to CMOS converter

.subckt cml2cmos vdd vss inp inn out en ib

* input pair
* 4u: switches fully with 0.2 V of differential input
XMp  xa inp tl vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn  a  inn tl vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror load
XMld xa xa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMlo a  xa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* tail, 6:1 mirror of the diode
* 300 uA: at ss, 1.14 V, -40 C the 200 uA of a 4:1 tail slewed a too slowly above 2.5 GHz
XMtail tl ib ts vss sg13_lv_nmos w=12u l=0.26u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMd  ib ib ts vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable, shared by diode, tail and inverter 1
XMen ts en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* inverter 1, AC-coupled and self-biased
* it switches on the mean of a, not on a fixed threshold: duty held over corners
XCa a ai cap_cmim w=6u l=6u
* 52 kohm: high pass at 57 MHz
XRf b ai vss rppd w=0.5u l=100u
XMi1n b ai ts vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pMOS 2x the nMOS centres the duty at tt
XMi1p b ai vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* driver
XMi2n out b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi2p out b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends cml2cmos
