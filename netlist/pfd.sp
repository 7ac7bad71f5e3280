* pfd.sp: tri-state phase-frequency detector of the FLL helper.
* Two kit flip-flops (sg13g2_dfrbpq_1), D tied high, one clocked by ref and one by div; both are
* cleared by NAND(up, dn) through two inverters (the reset delay: 136 ps at tt, 99 to 193 ps
* over corners, from the later output rising to RESET_B low), so the
* later of two edges still gives a full-swing pulse and a narrow pulse is never lost.
* Ports
*   vdd vss   1.2 V (1.14 to 1.26 V), ground
*   ref       CMOS 250 MHz from ref_buf (refd), rising edge active; load about 3 fF (CLK pin)
*   div       CMOS 250 MHz from tspc_div8 (fdiv), rising edge active; load about 3 fF
*   up dn     CMOS pulses into fll_pump (about 8 fF each): up = ref before div (VCO slow),
*             dn = div before ref; in lock both are t_reset wide: 0.38 ns at tt (0.27 fast,
*             0.53 slow), set by the flip-flops' own reset-to-Q of about 0.24 ns
* Budget: two flip-flops + 8 MOS (limit 14); a few uW at 250 MHz. Gain 0.99 (width/offset).
* Bench: bench/pfd.sp (widths at +-0.5 and +-2 ns, t_reset); bench/fll_pump.sp loads it.
* The kit's standard cells are loaded by the deck (bench/sim.py, signoff), not here.

.subckt pfd vdd vss ref div up dn

* Q CLK D RESET_B VDD VSS; D tied high; the Q-only cell (no Q_N) is the smaller one.
Xff_up up ref vdd rstb vdd vss sg13g2_dfrbpq_1
Xff_dn dn div vdd rstb vdd vss sg13g2_dfrbpq_1

* NAND2 of up and dn: low once both are high. Minimum-size: it is not the delay element.
XMna_pu nr up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna_pd nr dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna_nu nr up na_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna_nd na_x dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reset delay: NAND plus two inverters give about 150 ps from the later rising output to
* RESET_B low, so RESET_B is held low past the flip-flops' own reset (about 240 ps to Q) and no
* flip-flop is left half reset. Minimum L: a longer L made 400 ps (see doc/failures.md).
* First inverter: 0.6u/0.3u, a light load on the NAND; second: 1.2u/0.6u drives the RESET_B
* gates of both flip-flops (4 gates each, about 6 fF) with a sharp edge.
XMd1_p nd1 nr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd1_n nd1 nr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2_p rstb nd1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMd2_n rstb nd1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends pfd
