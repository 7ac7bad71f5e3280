* bias.sp: HAGLO bias. A constant-gm reference (beta multiplier, K = 4, rppd R0): its current
* goes as 1/(mu*Cox*(W/L)*R0^2), so a consumer's g_m = sqrt(2*mu*Cox*(W/L)*I) goes as 1/R0 and
* holds over temperature (the currents themselves rise with T: -23 % at -40 C, +43 % at 125 C).
* A second, weak-to-moderate-inversion beta multiplier (K = 8, rppd R1, cascoded from the first)
* gives a PTAT current, mirrored into rppd R2: vptat ~ (R2/R1)*(I5/I4)*(kT/q)*ln(8) plus a
* moderate-inversion term that rises faster than T; resistor ratios only.
* Start-up: a capacitor kicked by pdb (which follows the supply ramp, and rises when pd falls)
* pulls both cores on; a detector (nb and vptat up) then holds the kick node at 0: no current.
*
* Ports (in order)
*   vdd vss   1.2 V (1.14 to 1.26 V), ground
*   pd        CMOS, 1 = everything off, outputs at leakage, vptat at 0 (reset only; bias stays
*             on in standby); about 20 fF of gate
*   vptat     PTAT voltage for win_comp's comparator gate: 0.44 / 0.60 / 0.87 V at -40 / 27 /
*             125 C (tt); source about 46 kohm with 150 fF
*   ib_vco    nMOS mirror, SINKS 100 uA (tt) from the VCO's pMOS diode (node about vdd - 0.6 V);
*             output resistance about 55 kohm
*   ib_buf ib_div ib_cvt ib_drv   pMOS mirrors, SOURCE 50 uA each (tt) into a consumer nMOS
*                                 diode at 0.45 to 0.7 V; output resistance 400 to 630 kohm
*   ib_ss ib_fll ib_cmp           pMOS mirrors, SOURCE 10 uA each (tt); 2.4 to 3.4 Mohm
* Budget: 330 uA delivered + 50 uA g_m core + 22 uA PTAT = 0.49 mW at tt; 29 MOS.
* Bench: bench/bias.sp (supply ramp, pd pulse, every output into its consumer's diode).

.subckt bias vdd vss pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp

* ---- constant-gm core: 25 uA a leg; K = 4, so g_m(Mn1) ~ 1/R0 -------------------------------
* L=2u in all mirrors: output resistance and matching (L=1u halved the pMOS output resistance
* and let the two core legs differ by 9 %); one finger width a family, so ratios are counts.
XMn1   nb nb vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
*      2 x 2u/2u: W/L = 2 puts 25 uA in strong inversion (Vgs 0.50 V, Vdsat 0.25 V), where the
*      constant-gm law holds; a wider Mn1 sat in weak inversion and its current went PTAT
XMn2   pb nb ns vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
*      8 x 2u/2u: K = 4 times Mn1; source on R0 (0.13 V at tt)
XR0    ns vss vss rppd w=2u l=40u
*      R0 = 20 squares, 5.2 kohm: 25 uA at tt; w=2u for matching and a small end share
XMp1   nb pb vdd vdd sg13_lv_pmos w=12u l=2u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
*      5 x 2.4u/2u at 25 uA: Vsg 0.66 V, Vdsat 0.27 V; feeds Mn1
XMp2   pb pb vdd vdd sg13_lv_pmos w=12u l=2u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
*      the pMOS diode every pMOS output mirrors: 5 fingers = 25 uA
XCpb   pb vdd cap_cmim w=20u l=20u
*      0.6 pF: holds the Vsg of the seven pMOS mirrors through supply steps, filters core noise
XCnb   nb vss cap_cmim w=20u l=20u
*      0.6 pF: the same for the nMOS mirror into the VCO tail
Cwpb   pb vdd 15f
*      estimated wire: pb runs about 80 um along the row of pMOS mirrors
Cwnb   nb vss 10f
*      estimated wire: nb runs about 50 um to Mvco and the start-up detector

* ---- outputs: one mirror a consumer ------------------------------------------------------
XMvco  ib_vco nb vss vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
*      8 fingers of Mn1's 2u/2u = 4 x 25 uA = 100 uA; Vds 0.46 V at slow against Vdsat 0.35 V.
*      No cascode: the VCO diode node follows vdd, so a cascode would buy no supply rejection
XMbuf  ib_buf pb vdd vdd sg13_lv_pmos w=24u l=2u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
*      10 fingers of 2.4u/2u = 2 x 25 uA = 50 uA; Vsd 0.53 V at slow against Vdsat 0.35 V
*      (no room for a cascode at 1.14 V with the consumer diode at up to 0.7 V)
XMdiv  ib_div pb vdd vdd sg13_lv_pmos w=24u l=2u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
*      50 uA, as Mbuf
XMcvt  ib_cvt pb vdd vdd sg13_lv_pmos w=24u l=2u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
*      50 uA, as Mbuf
XMdrv  ib_drv pb vdd vdd sg13_lv_pmos w=24u l=2u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
*      50 uA, as Mbuf
XMss   ib_ss pb vdd vdd sg13_lv_pmos w=4.8u l=2u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
*      2 fingers of 2.4u/2u = 10 uA
XMfll  ib_fll pb vdd vdd sg13_lv_pmos w=4.8u l=2u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
*      10 uA, as Mss
XMcmp  ib_cmp pb vdd vdd sg13_lv_pmos w=4.8u l=2u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
*      10 uA, as Mss

* ---- PTAT core: 4.4 uA a leg at tt 27 C, source step on R1 of 68 mV -------------------------
* With Mn4's bulk at vss, weak inversion gives a step of (kT/q)*ln(8) = 54 mV, free of the slope
* factor; at this density (moderate inversion) the step is larger and rises a little faster than
* T, which widens vptat's span at 125 C.
XMn3   nb2 nb2 vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
*      10u/1u at 4.4 uA: inversion coefficient about 0.5; Vgs 0.2 V at 125 C keeps Vds > 4 kT/q.
*      (A wider, deeper-weak Mn3/Mn4 leaked as much as its 2 uA at 125 C.) 10 um^2: vptat
*      sigma about 11 mV from mismatch
XMn4   x4 nb2 ns2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
*      8 x 10u/1u: K = 8
XMc4   pb2 nb x4 vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
*      cascode, gate on nb: holds Mn4's Vds at 0.18 to 0.26 V, next to Mn3's, so that drain-
*      induced Vt shift cancels between the pair. Without it Mn4's drain followed vdd and vptat
*      moved 12 mV for 60 mV of supply (now 4 mV)
XR1    ns2 vss vss rppd w=0.5u l=30u
*      R1 = 60 squares, 15.6 kohm; same width as R2 so that R2/R1 holds over process and T
XMp3   nb2 pb2 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
*      8u/2u at 4.4 uA: strong enough inversion to mirror well; L=2u for matching
XMp4   pb2 pb2 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
*      the diode Mp3 and Mp5 mirror
XMp5   vptat pb2 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
*      3 fingers of Mp4's 8u/2u = 13 uA into R2; Vsd 0.32 V left at slow against Vdsat 0.23 V
XR2    vptat vss vss rppd w=0.5u l=88u
*      R2 = 176 squares, 45.8 kohm: 0.60 V at 27 C
XCvp   vptat vss cap_cmim w=10u l=10u
*      150 fF: holds vptat against the comparator's kickback (7 ns with R2)

* ---- start-up: kicked by a step of pdb, released by the run detector ------------------------
XCst   pdb st cap_cmim w=5u l=5u
*      37 fF: couples the supply ramp (pdb follows vdd) and pd falling onto st; about 20 x st's
*      own capacitance, so st rises to nearly the step
XMs1   pb st vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
*      pulls pb low while st is high: 30 uA at st = 1.1 V, falling as st is discharged
XMs1b  pb2 st vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
*      the same for the PTAT core: 8 uA at st = 1.1 V
XMs3   st nb sx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*      run detector, in series with Ms3b: st is discharged only once nb (g_m core) is up ...
XMs3b  sx vptat vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*      ... and vptat (PTAT core) is up; then st sits at 0 and Ms1, Ms1b carry nothing
XMscl  st pd vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
*      holds st at 0 during pd, so that pd falling always kicks from 0; weak so that it steals
*      little of Cst's charge while pd and pdb cross

* ---- power-down -------------------------------------------------------------------------
XMipn  pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
*      pdb inverter, nMOS: drives Cst and two small gates (about 40 fF)
XMipp  pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
*      pdb inverter, pMOS: twice the nMOS width for a balanced edge
XMpd1  nb pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*      pd = 1 holds nb at 0: g_m core and Mvco off. L=0.5u keeps its off leakage negligible
XMpd2  nb2 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*      pd = 1 holds nb2 at 0: PTAT core off
XMpu1  pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
*      pd = 1 ties pb to vdd: the pMOS outputs see Vsg = 0 rather than Mn2's leakage, which at
*      125 C had left 1 uA in each 50 uA output
XMpu2  pb2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
*      the same for pb2: vptat to 0 (Mn4's leakage had held it at 0.42 V at 125 C)

.ends bias
