* loop_filter: HAGLO's second-order loop filter, with the standby isolation switch and the
* band-search preset ladder.
*   Z(s) = (1 + s R C1) / (s (C1+C2) (1 + s R C1 C2/(C1+C2))): zero 0.60 MHz, pole 10 MHz.
* Ports, in order:
*   vdd vss    1.2 V (1.14..1.26) and ground
*   in         pump node: the sspd and fll_pump outputs join here; current into it is positive
*   vtune      to the VCO varactor wells and the win_comp gate (0.25..0.95 V in use)
*   iso        CMOS; 0 = pump joined to vtune, 1 = standby: pump side open, vtune holds
*   preset     CMOS; 1 = C1 tied to the ladder tap chosen by psel1:psel0 (band search)
*   psel0 psel1  CMOS tap select, psel1:psel0 = 00 low 0.40 V, 01 mid 0.60 V, 10 high 0.68 V,
*              11 mid
* Budget: R = 6.7 kohm, C1 = 39.5 pF, C2 = 2.52 pF: sized by model/size_filter.py for a crossover
*   of 2.5 MHz (zero 0.6, pole 10 MHz) from the measured K_pd = 2.45 uA/rad (bench/sspd.sp, tt)
*   and K_vco = 162 MHz/V (bench/vco.sp, tt, the 4 GHz band): -3 dB 3.93 MHz, margin 61 deg;
*   leakage onto C1 + C2 with iso = 1, preset = 0: <= 0.11 nA at 125 C (slow), worst at
*   vtune = 0.25 V, 0.02 nA mid window (share of the 0.5 nA of the plan);
*   ladder 180..360 uA only while preset = 1, otherwise only the 10 uA keeper divider;
*   preset settles to 5 mV within 0.45 us from vtune = 0 at every corner; taps ratiometric to
*   vdd (0.40/0.60/0.80 of 1.2 V). Iso switch drop <= 0.1 V at 10 uA of pump. 17 MOS.
* Bench: bench/loop_filter.sp.
*
* The preset drives the C1 node (xc1), not vtune: through R the tap would charge C1 with
* (R + R_tap) C1 = 300 ns, too slow for 0.5 us; on xc1 the time constant is
* (R_tap + R_sw)(C1 + C2) = 50..130 ns, and vtune follows C1 through R C2 = 16 ns.
* The charge 0.8 V x 34 pF in 0.5 us needs a tap Thevenin of about 1.5 kohm, so the ladder is a
* string of 2..4 mA/V, switched off by a header and a foot when preset = 0. A keeper divider
* (rppd only) then holds the floating ladder, the tap and the pump node at about 0.5 V: every off
* switch on vtune and xc1 then sees a negative gate-source voltage (at Vgs = 0 an lv nMOS leaks
* 0.16 nA/um at 125 C, a pMOS 0.15..0.33 nA/um; at -0.25 V a few pA/um).
* At 125 C a pMOS p+ diffusion leaks 20..85 pA per um of W into its n-well (gate-edge junction,
* with the reverse bias), an nMOS n+ about 1 pA/um: so xc1 sees only an nMOS, and vtune's only
* pMOS is the 0.5u half of the iso switch.

.subckt loop_filter vdd vss in vtune iso preset psel0 psel1

*** Filter. To resize: R by l of XRz (260 ohm/sq x l/w + 2 x 35 ohm heads); C1 and C2 by the
*** count of repeated units. Bottom plates (MINUS) on vss, so the plate-to-substrate C is on ground.
XRz   vtune xc1 vss rppd w=1u l=25.6u      $ R = 6.7 kohm (262 ohm/um at w = 1u, from the 8.0 kohm of l = 30.5u); w = 1u for low 1/f noise and 2 % matching
XC1a  xc1 vss cap_cmim w=60u l=60u         $ C1 unit 5.4 pF (1.5 fF/um2); seven units and a trim = 39.5 pF
XC1b  xc1 vss cap_cmim w=60u l=60u
XC1c  xc1 vss cap_cmim w=60u l=60u
XC1d  xc1 vss cap_cmim w=60u l=60u
XC1e  xc1 vss cap_cmim w=60u l=60u
XC1f  xc1 vss cap_cmim w=60u l=60u
XC1g  xc1 vss cap_cmim w=60u l=60u
XC1t  xc1 vss cap_cmim w=33.7u l=33.7u     $ C1 trim 1.70 pF
XC2a  vtune vss cap_cmim w=29u l=29u       $ C2 unit 1.26 pF; two units = 2.52 pF
XC2b  vtune vss cap_cmim w=29u l=29u
Cw_in in vss 20f                           $ estimated wire: pump outputs of sspd and fll_pump to here

*** Isolation switch, in <-> vtune. In series with the pump current sources, so its R only eats
*** pump headroom: drop at 10 uA, slow: 9 / 35 / 92 / 67 mV at vtune 0.25 / 0.6 / 0.8 / 0.95 V.
XMiso_n  in isob vtune vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ carries 0.25..0.7 V; L = 0.3u: lower Vth than L min, best R_on x leak (3 pA/um at Vgs = -0.25 V, 125 C)
XMiso_p  in iso vtune vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ carries the top of the window; W small: a pMOS diffusion leaks 20..85 pA per um of W into its well at 125 C
XMisi_n  isob iso vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ iso inverter: drives 3 fF of gate, minimum
XMisi_p  isob iso vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMkeep   in iso tap vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ iso = 1: holds the pump node at the keeper (0.5 V), so the open switch has Vgs < 0 on both halves; weak: only leakage to hold, and the pumps stop after iso opens

*** Keeper divider: holds tap and pump node at 0.5 V when the ladder is off. 10 uA; its 29 kohm
*** Thevenin moves a live tap by (0.5 V - tap) x R_tap / 29 kohm, up to 15 mV, trimmed into the
*** ladder lengths below.
XRk_t  vdd tap vss rppd w=0.5u l=130u      $ 68 kohm
XRk_b  tap vss vss rppd w=0.5u l=93u       $ 48.5 kohm

*** Preset ladder. Order from the header down: u -R1- tap -R2- na -R3- nb -R4- foot. The foot
*** nearest the tap wins: na (psel 00) gives low, nb (psel0 = 1) mid, the common foot (always)
*** high. With R1 : R2 : R3 : R4 = 1 : 0.5 : 0.5 : 1 the taps are 1/3, 1/2, 2/3 of vdd:
***   low  = vdd R2 / (R1+R2)             = 0.40 V at 1.2 V
***   mid  = vdd (R2+R3) / (R1+R2+R3)     = 0.60 V
***   high = vdd (R2+R3+R4) / (R1+...+R4) = 0.80 V with R4 = 1 (the plan's figure; now 0.68 V)
*** Where the taps must sit: the high tap below V_hi = 0.95 V by one worst-case coarse step
*** (about 0.2 V at 150 MHz/V: the search leaves vtune up to a step above the tap) plus the drift
*** a die of the cold class can still make; the low tap above V_lo = 0.25 V by the drift of the
*** hot class. With 0.3 MHz/K and the classes of win_comp (cold below about -8 C, hot above
*** about 77 C) that is high <= 0.95 - 0.2 - 0.06 = 0.69 V and low >= 0.25 + 0.1 = 0.35 V:
*** the plan's high tap (0.80 V) broke it; R4 is now l = 6.1u, for 0.68 V (second review, S3).
*** To move a tap, change the l of the one resistor below it (R2 for low, R3 for mid, R4 for
*** high) and recheck the others by the three lines above.
*** The lengths below are those ratios trimmed (at tt, by bench/loop_filter.sp) for the header
*** and foot drops and the keeper's pull toward 0.5 V; a tap moves about 1.2 mV for 0.1u of l.
*** Unit R1 = 2.2 kohm (w = 2u for 0.4 mA): tap Thevenin 0.7 / 1.1 / 1.5 kohm (low/mid/high),
*** ladder 375 / 270 / 170 uA while preset = 1.
XMhead  u presetb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u    $ header: 30 ohm at 0.4 mA; off when preset = 0 (its leak goes into the keeper)
XR1     u tap vss rppd w=2u l=16.65u       $ 2.2 kohm (R1, unit)
XR2     tap na vss rppd w=2u l=7.41u       $ 1.0 kohm (R2: sets the low tap)
XR3     na nb vss rppd w=2u l=9.47u        $ 1.27 kohm (R3: sets the mid tap)
XR4     nb foot vss rppd w=2u l=6.1u       $ 0.8 kohm (R4: sets the high tap, 0.68 V)
XMfa1   na psel0b fa vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u    $ low foot, psel0 = 0 ... 40 ohm at 0.4 mA
XMfa2   fa psel1b foot vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u   $ ... and psel1 = 0
XMfb    nb psel0 foot vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u    $ mid foot, psel0 = 1: 40 ohm at 0.3 mA
XMfoot  foot preset vss vss sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u  $ common foot, preset = 1: 20 ohm at 0.4 mA

*** Tap switch, tap -> xc1, one nMOS (a pMOS half wide enough for the high tap would leak 0.3 nA
*** into its well at 125 C). Off, it sits at Vgs <= -0.25 V with tap and xc1 inside the window.
XMsw_n  tap preset xc1 vss sg13_lv_nmos w=20u l=0.3u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u   $ 2.2 kohm at the high tap at slow (Vgs 0.38 V); L = 0.3u has the best R_on x leak of the lv nMOS (lower Vth than L min: halo)

*** Select inverters: minimum; slow edges on the feet and the header cost nothing here.
XMpi_n  presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpi_p  presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_n  psel0b psel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs0_p  psel0b psel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_n  psel1b psel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1_p  psel1b psel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends loop_filter
