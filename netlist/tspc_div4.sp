* tspc_div4.sp: divide-by-4 of two true-single-phase-clock (TSPC) stages. Two instances in
* the loop: fdiv -> clk_cnt (the band-search counter's clock) and refd -> clk_log (the logic's).
* Ports (order fixed by netlist/haglo.sp):
*   vdd vss  1.2 V (1.14..1.26 V), 0
*   clk      CMOS 0/vdd, 243.75..256.25 MHz (fdiv or refd); load about 2 fF (four clock gates)
*   rstn     cnt_rstn or log_rstn from the logic, CMOS, active low, asynchronous; about 2 fF
*   out      clk_cnt or clk_log: CMOS about 62.5 MHz, duty 50 %, low while rstn is low; into
*            kit flip-flop clock pins (about 3 fF) plus wire
* Reset: plain asynchronous. rstn low sets out low at once (q2 held high) and stage 1 on the
* first rising clk edge (q1 high, then no node of the divider moves, ~5 nA). With clk stopped
* (fdiv is held low while div_rstn is low) out stays low and no current flows, but q1 takes its
* state only at the next rising clk edge: for a release at a fixed count, keep rstn low over
* one rising clk edge at least. (Setting q1 at once too takes a 23rd MOS, a hold pMOS on q1.)
* After the release out rises on the first falling clk edge that follows it (stage 2 is clocked
* by stage 1's x node, which rises only while clk is low), 0.27 ns later (tt), then every 4
* cycles.
* Budget: 22 MOS (limit 22); 3.7 uA at 250 MHz (tt). Bench: bench/tspc_div4.sp.
*
* Each stage is the Yuan-Svensson positive-edge TSPC flip-flop with d = q (q toggles on every
* rising edge of its clock), with its own clocked nMOS in B and in C:
*   A  x = not q while the clock is low;  B  y precharged while low, y = not x at the edge;
*   C  q = not y while the clock is high, held while it is low.
* Stage 2 takes x1 as its clock: x1 is low while q1 is high, so in reset (q1 = 1) stage 2's
* clock is low, its C section is off, and one pMOS holds q2 with no fight. x1 is high for the
* low half of clk (2 ns), stage 2's time to evaluate.
* Sizes: near minimum everywhere; each stage has 2 ns to evaluate, against about 0.2 ns
* needed at ss/1.14 V/125 C.

.subckt tspc_div4 vdd vss clk rstn out

* --- Stage 1: clk -> q1 (125 MHz), x1 (its clock-low copy of not q1, stage 2's clock).
* A: 0.5u pMOS pair lifts x1 (~2 fF with stage 2's clock gates) in ~0.1 ns.
XM1a_pq a1 q1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1a_pc x1 clk a1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1a_nq x1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* B: precharge and evaluate y1 (~1 fF).
XM1b_p y1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1b_nx y1 x1 s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1b_nc s1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C: q1 drives only its own feedback gates (~1 fF).
XM1c_p q1 y1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1c_ny q1 y1 t1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM1c_nc t1 clk f1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* Reset footer under C: rstn low and q1 can't fall, so the first rising clk edge sets q1 high
* (x1 high, y1 discharged) and it stays high with x1 held low; no fight at any clk level.
* q1 then floats high between edges; its leak is an off pMOS up against two off nMOS in
* series down, so it stays high also with the clock stopped. 0.4u: a 3-stack at 250 MHz.
XM1_nf f1 rstn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* --- Stage 2: x1 -> q2 (62.5 MHz); the sizes of stage 1, C a little wider for the inverter.
XM2a_pq a2 q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2a_pc x2 x1 a2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2a_nq x2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2b_p y2 x1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2b_nx y2 x2 s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2b_nc s2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2c_p q2 y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2c_ny q2 y2 t2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2c_nc t2 x1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* Hold: q2 high in reset (out low); x1 is low then, so C is off and this meets no pull-down.
XM2h_p q2 rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- Output inverter: keeps q2 (dynamic while x1 is low) off the wire; 0.6u/1.2u drives a
* flip-flop clock pin and ~10 fF of wire with ~60 ps edges.
XMo_n out q2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMo_p out q2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends tspc_div4
