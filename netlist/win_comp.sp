* Window comparator with hysteresis

.subckt win_comp vdd vss vtune vptat tsel en lo hi ib

* bias, 10 uA diode, always on
* L = 2u in the mirrors for matching
XMb     ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 uA into the pMOS diode
XMbn    pb ib sb vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp    pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* en: stops the hi tail and the pbias sink
XMen    sb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tsel inverter
XMt_n   tselb tsel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt_p   tselb tsel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold ladder, rppd, 10 uA at 1.2 V
* taps: V_hi and T_hot less their hysteresis, T_cold, V_lo; trimmed at tt for the offsets
XRl1    vdd rh_a vss rppd w=0.5u l=50.01u
XRl2    rh_a rh_b vss rppd w=0.5u l=47.73u
XRl3    rh_b rl_b vss rppd w=0.5u l=29.47u
XRl4    rl_b rl_a vss rppd w=0.5u l=53.59u
XRl5    rl_a vss vss rppd w=0.5u l=48.09u

* hi: nMOS pairs, pMOS mirror
* tail 5 uA
XMh_t   ht ib sb vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pair select: A (vtune) when tsel = 0, B (vptat) when tsel = 1
XMh_sa  ht tselb hsa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_sb  ht tsel hsb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L 2 keeps Vgs near 0.33 V, so the pair stays saturated at 0.95 V in
XMh_ai  h2 vtune hsa vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_ar  h1 rh_a hsa vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
XMh_on  hi ib vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh_op  hi h2 vdd vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* lo: pMOS pairs with wells on their sources, nMOS mirror
* tail wide for a low Vsd,sat: pair B at 0.53 V leaves 0.15 V
XMl_t   lt pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_sa  lt tsel lsa vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl_sb  lt tselb lsb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl_ai  l1 vtune lsa lsa sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMl_ar  l2 rl_a lsa lsa sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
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
