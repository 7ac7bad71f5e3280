* Loop filter, standby isolation and preset taps from the window's reference

.subckt loop_filter vdd vss in vtune iso preset psel0 psel1 gear vref

* filter: R, C1 and C2 units; bottom plates on vss
XRz   vtune xc1 vss rppd w=1u l=32.7u      $ R = 8.56 kohm at 262 ohm/um; w = 1u for low 1/f noise and 2 % matching
XC1a  xc1 vss cap_cmim w=60u l=60u         $ C1 unit 5.4 pF; five units and a trim = 31.0 pF
XC1b  xc1 vss cap_cmim w=60u l=60u
XC1c  xc1 vss cap_cmim w=60u l=60u
XC1d  xc1 vss cap_cmim w=60u l=60u
XC1e  xc1 vss cap_cmim w=60u l=60u
XC1t  xc1 vss cap_cmim w=51.7u l=51.7u     $ C1 trim 4.0 pF
XC2a  vtune vss cap_cmim w=25.7u l=25.7u   $ C2 unit 0.99 pF; two units = 1.98 pF
XC2b  vtune vss cap_cmim w=25.7u l=25.7u
Cw_in in vss 20f                           $ estimated wire: pump outputs of sspd and fll_pump to here

* gear: R_g and a switch across R, R/3.3 to R/3.6 while gear = 1; the pMOS in its own well on
* vtune, so its diffusions see no reverse bias in standby
XRg      vtune xg vss rppd w=1u l=12u        $ R_g = 3.14 kohm: the geared margin at ss, -40 C wants R/3.3 there
XMg_n    xg gear xc1 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.44p ad=5.44p ps=38u pd=38u   $ 32u: about 0.6 kohm at ss, 1.14 V, -40 C
XMg_p    xg gearb xc1 vtune sg13_lv_pmos w=32u l=0.13u ng=8 as=5.44p ad=5.44p ps=38u pd=38u
XMgi_n   gearb gear vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgi_p   gearb gear vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* isolation switch, in to vtune; its drop only eats pump headroom (35 mV at 10 uA, slow)
XMiso_n  in isob vtune vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ carries 0.25..0.7 V; L = 0.3u: lower Vth than L min, best R_on x leak (3 pA/um at Vgs = -0.25 V, 125 C)
XMiso_p  in iso vtune vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ carries the top of the window; W small: a pMOS diffusion leaks 20..85 pA per um of W into its well at 125 C
XMisi_n  isob iso vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ iso inverter: drives 3 fF of gate, minimum
XMisi_p  isob iso vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMkeep   in iso tap vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ iso = 1: holds the pump node at the keeper (0.5 V), so the open switch has Vgs < 0 on both halves; weak: only leakage to hold, and the pumps stop after iso opens

* keeper divider: holds tap and pump node at 0.5 V while the ladder is off
XRk_t  vdd tap vss rppd w=0.5u l=130u      $ 68 kohm
XRk_b  tap vss vss rppd w=0.5u l=93u       $ 48.5 kohm

* preset ladder from vref (win_comp's V_hi, gates only here), header to foot: R1, tap, R2, R3, R4;
* the nearest live foot sets the tap as a ratio of vref: na low (V_lo + m), nb mid, foot high
* (V_hi - m); R2, R3, R4 each set one tap; the keeper's pull on the tap is in the ratios
* amplifier, on while preset = 1: nMOS pair, pMOS mirror, pMOS pass; u follows vref
XMabs   ar presetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ preset = 0: no bias
XRab    ar ab vss rhigh w=0.5u l=55u          $ 150 kohm: 5 uA of tail
XMab    ab ab vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMat    at ab vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ tail 5 uA
XMa1    ag vref at vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ W/L 1: a high Vgs keeps the pair out of triode at vref 0.88 V (ss, -40 C)
XMa2    ad u at vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMal1   ad ad vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMal2   ag ad vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMaoff  ag preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ preset = 0: the pass gate high
XMhead  u ag vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=99.64u pd=82.44u      $ pass: 0.3 mA at 0.26 V of Vsd (ss, 1.14 V, -40 C)
XRcz    ag cz vss rppd w=1u l=3u              $ 1.5 kohm in series with Cc
XCc     cz u cap_cmim w=26u l=26u             $ Cc 1 pF, Miller across the pass
XRbl    u foot vss rppd w=0.5u l=38.5u        $ 20 kohm bleed: 25 uA or more through the pass, so that it holds u at ff, 125 C on the high tap's small current
XR1     u tap vss rppd w=2u l=11.54u          $ 1.5 kohm (R1, unit)
XR2     tap na vss rppd w=2u l=16.1u          $ 2.1 kohm (R2: sets the low tap)
XR3     na nb vss rppd w=2u l=27.8u           $ 3.6 kohm (R3: sets the mid tap)
XR4     nb foot vss rppd w=2u l=285u          $ 37 kohm (R4: sets the high tap)
XMfa1   na psel0b fa vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u    $ low foot, psel0 = 0 ...
XMfa2   fa psel1b foot vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u   $ ... and psel1 = 0
XMfb    nb psel0 foot vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u    $ mid foot, psel0 = 1
XMfoot  foot preset vss vss sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u  $ common foot, preset = 1

* tap switch: nMOS for the low taps; a small pMOS for the high tap, which reaches 0.86 V where
* 1.14 V leaves the nMOS no overdrive; its well on vdd, so its diffusion on xc1 stays reverse biased
XMsw_n  tap preset xc1 vss sg13_lv_nmos w=20u l=0.3u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u   $ L = 0.3u has the best R_on x leak of the lv nMOS (lower Vth than L min: halo)
XMsw_p  tap presetb xc1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 2u: the high tap in 0.52 us at ss, 1.14 V, -40 C; adds 0.1..0.25 nA of leak at 125 C

* select inverters
XMpi_n  presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpi_p  presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_n  psel0b psel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs0_p  psel0b psel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_n  psel1b psel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1_p  psel1b psel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends loop_filter
