* ref_buf: reference buffer of HAGLO. From the CMOS 250 MHz reference it makes the sampler clock
* (ref), its complement for the dummy sampler (refb), the gm pump's pulse (pulse, ~1 ns from the
* sampling edge, RC delay so the width holds over corners) and a CMOS copy for the PFD (refd).
* Ports (order fixed by netlist/haglo.sp):
*   vdd vss  1.2 V (1.14..1.26), 0
*   refin    CMOS 0/vdd, 243.75..256.25 MHz, from a 50 ohm source; load one inverter gate (~3 fF)
*   en       1 = pump pulse runs; 0 = pulse held low (ref, refb, refd keep running in standby)
*   ref      sampler clock, tracks while high; its FALLING edge (refin rise + ~3 gate delays) is
*            the sampling instant; load: sspd main nMOS + dummy pMOS switch gates (~10 fF)
*   refb     complement of ref, crosses it near vdd/2; load: sspd main pMOS + dummy nMOS gates
*   pulse    high ~1 ns from just after ref falls; load: sspd pump switch gate (~3 fF)
*   refd     true copy of refin; load: kit flip-flop clock pin + TSPC stage (~8 fF)
* Budget: 22 MOS (limit 24), ~86 uA at 250 MHz into the sspd. Bench: bench/ref_buf.sp.
*
* Path:  refin -I1-> a -I2-> b -I3-> ref          (three inversions: ref falls on refin's rise)
*        a -TG (always on, matches I2's delay)-> a2 -I4-> refb
*        a -I5-> refd
*        b -Id1-> Rd/Cd -> NAND(.,en) -> x        (x = b delayed ~1 ns, forced high when en = 0)
*        pulse = NOR(ref, x)                      (high from ref's fall until x rises)

.subckt ref_buf vdd vss refin en ref refb pulse refd

* I1: input inverter; small so the 50 ohm source sees ~3 fF; 2:1 p/n for a mid-rail threshold
XMI1n a refin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1p a refin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* I2: drives I3 (~16 fF) and Id1; x2 of I1 for a fan-out of ~4
XMI2n b a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2p b a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* I3: ref driver; the nMOS sets the sampling (falling) edge: 6u for ~20 ps into ~15 fF; 2 fingers
XMI3n ref b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMI3p ref b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TG: always-on pass gate standing in for I2's delay on the refb path, so ref and refb switch
* together; sized so its R times I4's gate cap equals I2's delay
XMTGn a2 vdd a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTGp a2 vss a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* I4: refb driver, the same as I3 so both clocks see the same edges into the same load
XMI4n refb a2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMI4p refb a2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* I5: refd driver into ~8 fF: ~25 ps edges
XMI5n refd a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI5p refd a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Delay: Id1 drives Rd into Cd; Id1's ~1 kohm is small against Rd so the RC (rppd x cmim,
* +-10 % each over corners) sets the ~1 ns, not the MOS corner
XMd1n d1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd1p d1 b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Rd: 0.5u x 13u, ~7 kohm with the heads
XRd d1 rc vss rppd w=0.5u l=13u
* Cd: 9u x 9u, ~120 fF; RC ~1 ns, the NAND trips at ~0.7 RC
XCd rc vss cap_cmim w=9u l=9u

* NAND(rc, en): x = not rc = b delayed; en = 0 holds x high and so pulse low. Long enough
* (L=0.2u) to cut the crowbar current while rc ramps slowly through the threshold
XMNa1 x rc n1 vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNa2 n1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNa3 x rc vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNa4 x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR(ref, x) = pulse: series pMOS 4u each for a ~40 ps rise into the pump switch gate
XMNo1 pulse ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNo2 pulse x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNo3 n2 x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNo4 pulse ref n2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ref_buf
