* Window comparator with hysteresis, thresholds from a pMOS reference

.subckt win_comp vdd vss vtune vptat tsel en lo hi ib vref

*** reference, always on: pMOS of the varactors' kind (l = 0.5u, 3.5u fingers, wells on sources)
* in two rubber diodes, V = (1 + R2/R1) x V_SG: both thresholds follow the varactors' threshold
* V_hi: ib runs through Mrh into the comparators' diode; ib's node is V_hi and the reference
* 12 fingers at 6 uA, moderate inversion: V_hi falls 0.9 mV/C at tt
XMrh   ibn rhg ib ib sg13_lv_pmos w=42u l=0.5u ng=12 as=9.56p ad=7.98p ps=57.96u pd=46.56u
* R1, R2 of rhigh: only their ratio, 1.07, sets V_hi; 0.6 uA, a tenth of Mrh's current
XRh1   ib rhg vss rhigh w=0.5u l=220.6u
XRh2   rhg vss vss rhigh w=0.5u l=236u
* supply: ib rises 5 % from 1.14 to 1.26 V; a (vdd - V_GS)/R sink takes the rise, so Mrh's
* current holds; rhigh's -0.23 %/C gives the sink more slope when hot, as ib's rise grows
XRc    vdd cg vss rhigh w=0.5u l=73.5u
XMc1   cg cg vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2   ib cg vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.6 pF on V_hi against the comparators' kicks; vref to the filter through 10 kohm (gates only)
XCvh   ib vss cap_cmim w=20u l=20u
XRvr   ib vref vss rppd w=0.5u l=19u
* V_lo: Mrl, 16 fingers at 2.5 uA, weak inversion; R2/R1 = 0.35
XMrn   pr ibn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L = 4u: the source's current holds against its drain's level
XMrp   pr pr vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMrs   rl pr vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMrl   vss rlg rl rl sg13_lv_pmos w=56u l=0.5u ng=16 as=12.74p ad=10.64p ps=77.28u pd=62.08u
XRl1   rl rlg vss rhigh w=0.5u l=386u
XRl2   rlg vss vss rhigh w=0.5u l=135.1u
* 0.3 pF on V_lo against the comparators' kicks
XCrl   rl vss cap_cmim w=14u l=14u

*** bias of the comparators, from what comes through Mrh
* L = 2u in the mirrors for matching
* 2.4u: carries 6 uA, so the mirrors below keep their 5 uA
XMb     ibn ibn vss vss sg13_lv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 5 uA into the pMOS diode
XMbn    pb ibn sb vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp    pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* en: stops the hi tail and the pbias sink
XMen    sb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tsel inverter
XMt_n   tselb tsel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt_p   tselb tsel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*** class ladder, rppd, 10 uA while tsel = 1: vptat's thresholds follow vdd
* taps: T_hot less its hysteresis, T_cold
XMtl    tl tselb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRt1    tl rh_b vss rppd w=0.5u l=96.8u
XRt2    rh_b rl_b vss rppd w=0.5u l=29.47u
XRt3    rl_b vss vss rppd w=0.5u l=101.68u

* hi: nMOS pairs, pMOS mirror
* tail 5 uA
XMh_t   ht ibn sb vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pair select: A (vtune) when tsel = 0, B (vptat) when tsel = 1
XMh_sa  ht tselb hsa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_sb  ht tsel hsb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L 2 keeps Vgs near 0.33 V, so the pair stays saturated down to 0.54 V in (ff, 125 C)
XMh_ai  h2 vtune hsa vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_ar  h1 ib hsa vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_bi  h2 vptat hsb vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_br  h1 rh_b hsb vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror in weak inversion: h1 stays high for pair A's headroom
XMh_l1  h1 h1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMh_l2  h2 h1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* hysteresis unit, k = 0.14, switched in while hi = 0
XMh_hm  hx h1 vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u
XMh_hs  h2 hi hx vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* en = 0: hi low
XMh_en  h2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* second stage: twice the diode at twice its current, trips at h2 = h1
XMh_on  hi ibn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_op  hi h2 vdd vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* lo: pMOS pairs with wells on their sources, nMOS mirror
* tail wide for a low Vsd,sat: pair B at 0.53 V leaves 0.15 V
XMl_t   lt pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_sa  lt tsel lsa vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl_sb  lt tselb lsb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl_ai  l1 vtune lsa lsa sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_ar  l2 rl lsa lsa sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_bi  l1 vptat lsb lsb sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_br  l2 rl_b lsb lsb sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_l1  l1 l1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl_l2  l2 l1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis unit, k = 0.18, switched in while lo = 1
XMl_hm  lx l1 vss vss sg13_lv_nmos w=0.36u l=2u ng=1 as=0.122p ad=0.122p ps=1.4u pd=1.4u
XMl_hs  l2 lo lx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* en = 0: l2 high through a weak pull-up; a strong one runs back through the pairs
XMl_en  l2 en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* second stage, trips at l2 = l1
XMl_on  lo l2 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl_op  lo pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

.ends win_comp
