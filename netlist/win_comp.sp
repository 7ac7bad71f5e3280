* win_comp: window comparator of HAGLO. Two comparators with hysteresis against an rppd ladder:
*   tsel = 0: input vtune;  lo = 1 when vtune < V_lo = 0.25 V, hi = 1 when vtune > V_hi = 0.95 V
*   tsel = 1: input vptat;  lo = 1 (cold) when vptat < T_cold = 0.53 V,
*                           hi = 1 (hot)  when vptat > T_hot = 0.70 V
*   The triggering edge sits on the nominal threshold (lo on falling input, hi on rising input);
*   the release edge is one hysteresis (10..20 mV) back.
* Ports, in order:
*   vdd vss   1.2 V (1.14..1.26) and ground
*   vtune     loop filter node: sees two gates only (no switch junction, no resistor)
*   vptat     bias PTAT tap, 0.47..0.80 V over -40..125 C: sees two gates only
*   tsel      CMOS; 1 = compare vptat (temperature class during band search)
*   en        CMOS; 0 = comparators off, lo = hi = 0
*   lo hi     CMOS outputs, each into a kit flip-flop D (about 3 fF)
*   ib        10 uA sourced by bias into the diode XMb, whose gate line it is
* Budget: static current 30 uA from vdd (ladder 10 uA; hi tail, lo tail, pbias leg 5 uA each;
*   5 uA in whichever second stage conducts) plus ib; 12 uA with en = 0 (ladder, and under 1 uA
*   in the weak l2 pull-up). Hysteresis 11..17.5 mV over the corners. 34 MOS. Thresholds are ratios of vdd (ladder from vdd): at 1.14 V each
*   moves 5 % down (T_cold by 27 mV, about 13 K). Bench: bench/win_comp.sp.
*
* Each comparator is a five-transistor OTA with two input pairs on one tail and one mirror:
* pair A (vtune) and pair B (vptat) are chosen by a switch in each pair's common source, so
* vtune and vptat see only gates. hi uses nMOS pairs (0.95 V and 0.70 V leave 0.4..0.65 V over
* the nMOS Vgs of 0.3 V); lo uses pMOS pairs in their own wells (0.25 V and 0.53 V leave the
* pMOS Vsg of 0.45 V under vdd). The second stage is a copy of the mirror diode at twice its
* current into a mirrored current source, so it trips where the two OTA branches are equal.
* Hysteresis: a mirror unit of ratio k, switched in by the output before the triggering edge,
* unbalances the load: delta = k I / g_m (n Vt ln(1 + k) in weak inversion), so it grows with
* temperature; set for 12..15 mV at 27 C.

.subckt win_comp vdd vss vtune vptat tsel en lo hi ib

*** Bias: ib into the diode; the hi tail and the pbias sink share one source switch (en), so
*** en = 0 stops the hi tail, and pbias floats up and stops the lo tail and its second stage.
XMb     ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ diode, 10 uA; L = 2u for mirror accuracy; always on, so ib always has its path
XMbn    pb ib sb vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 5 uA into the pMOS diode (half of ib)
XMbp    pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u      $ pbias diode, same as the tails it sets
XMen    sb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ en: 10 uA of the hi tail and the pbias sink at 2 mV (3 % of their current)
XMt_n   tselb tsel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ tsel inverter, minimum
XMt_p   tselb tsel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*** Threshold ladder, rppd w = 0.5u, 10 uA at 1.2 V (120 kohm). Taps, top down:
***   rh_a = V_hi - delta_hi, rh_b = T_hot - delta_hot, rl_b = T_cold, rl_a = V_lo
*** (hi triggers on its rising edge, which sits delta above its tap; lo triggers on its falling
*** edge, at its tap). To move a threshold, change the l of the resistors on either side of its
*** tap (0.19u per mV at 10 uA, R = 260 ohm x l/w + 140 ohm of heads); lengths trimmed at tt
*** for the OTAs' systematic offsets (1.5 mV on the lo side).
XRl1    vdd rh_a vss rppd w=0.5u l=50.01u    $ 26.1 kohm: rh_a = 0.938 V (hi rises at 0.950 V)
XRl2    rh_a rh_b vss rppd w=0.5u l=47.73u   $ 25.0 kohm: rh_b = 0.688 V (hot rises at 0.700 V)
XRl3    rh_b rl_b vss rppd w=0.5u l=29.47u   $ 15.5 kohm: rl_b = 0.533 V (cold falls at 0.530 V)
XRl4    rl_b rl_a vss rppd w=0.5u l=53.59u   $ 28.0 kohm: rl_a = 0.252 V (lo falls at 0.250 V)
XRl5    rl_a vss vss rppd w=0.5u l=48.09u    $ 25.1 kohm

*** hi: nMOS pairs, pMOS mirror. Ref devices on the diode side (h1), inputs on the output side
*** (h2): input above ref pulls h2 low, the second stage gives hi = 1.
XMh_t   ht ib sb vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ tail 5 uA, mirror of the diode (half)
XMh_sa  ht tselb hsa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pair A on when tsel = 0: few mV at 5 uA
XMh_sb  ht tsel hsb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pair B on when tsel = 1
XMh_ai  h2 vtune hsa vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ W L = 2 um2: offset sigma about 3 mV; W/L = 2 keeps Vgs near 0.33 V, so hsa stays 0.1 V under h1 at 0.95 V in
XMh_ar  h1 rh_a hsa vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_bi  h2 vptat hsb vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_br  h1 rh_b hsb vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_l1  h1 h1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u      $ mirror diode, weak inversion: Vsg 0.35 V keeps h1 high (headroom of pair A)
XMh_l2  h2 h1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMh_hm  hx h1 vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u    $ hysteresis unit k = 0.14 of the mirror (the pairs are in moderate inversion)
XMh_hs  h2 hi hx vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ adds it while hi = 0: the rising edge moves up by delta
XMh_en  h2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ en = 0: h2 high, second stage off, hi = 0
XMh_on  hi ib vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ second stage sink 5 uA; its gate (ib) stays live with en = 0, so it holds hi low
XMh_op  hi h2 vdd vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u   $ second stage: twice the diode for twice its current, so it trips at h2 = h1 (no systematic offset)

*** lo: pMOS pairs (wells on their common sources), nMOS mirror. Inputs on the diode side
*** (l1), refs on the output side (l2): input below ref pulls l2 low, the second stage gives
*** lo = 1.
XMl_t   lt pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u      $ tail 5 uA from pbias; wide for a low Vsd,sat (pair B at 0.53 V leaves 0.15 V)
XMl_sa  lt tsel lsa vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair A on when tsel = 0; wide: pair B at 0.53 V leaves 0.15 V for tail and switch
XMl_sb  lt tselb lsb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pair B on when tsel = 1
XMl_ai  l1 vtune lsa lsa sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ W L = 4 um2; well on source: no body effect, lowest Vsg
XMl_ar  l2 rl_a lsa lsa sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_bi  l1 vptat lsb lsb sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_br  l2 rl_b lsb lsb sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_l1  l1 l1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ mirror diode; L = 2u for matching
XMl_l2  l2 l1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl_hm  lx l1 vss vss sg13_lv_nmos w=0.36u l=2u ng=1 as=0.122p ad=0.122p ps=1.4u pd=1.4u    $ hysteresis unit k = 0.18 of the mirror
XMl_hs  l2 lo lx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ adds it while lo = 1: the rising edge moves up by delta
XMl_en  l2 en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ en = 0: l2 high, lo = 0; weak (under 1 uA): a strong pull-up would run through the pairs backwards into the mirror
XMl_on  lo l2 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ second stage: twice the diode for twice its current, so it trips at l2 = l1
XMl_op  lo pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u     $ second stage source 5 uA (en = 0: pbias floats to vdd and l2 is high: lo low)

.ends win_comp
