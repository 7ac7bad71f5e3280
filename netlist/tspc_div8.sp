* tspc_div8.sp: divide-by-8 of the FLL helper path: three true-single-phase-clock (TSPC)
* divide-by-2 stages in ripple, each stage clocked by the output of the one before.
* Ports (order fixed by netlist/haglo.sp):
*   vdd vss  1.2 V (1.14..1.26 V), 0
*   clk      clk2g from cml2cmos: CMOS 0/vdd, 1.95..2.05 GHz in lock, up to 2.3 GHz in band
*            search (divides to 3.5 GHz at ss/1.14 V/125 C); load about 7 fF (four clock
*            gates, 4.8 um in all)
*   rstn     div_rstn from the logic, CMOS, active low, asynchronous; load about 3 fF
*   out      fdiv: CMOS 243.75..256.25 MHz, duty near 50 %, low while rstn is low; drives the
*            PFD's div input (a kit flip-flop clock pin) and one tspc_div4 (clk_cnt), ~15 fF
* Reset: rstn low sets q2, q3 and out at once and q1 within a clock cycle, and holds them with
* no fight (also with clk stopped low or high, ~1 nA); with clk running only y1 keeps
* switching (~23 uA at 2 GHz). The
* release is retimed at clk: stage 1 samples rstn with its data on each rising clk edge, so the
* first rising edge of out follows the first rising clk edge after the release (edge 0) by the
* ripple delay alone (rstn must cross vdd/2 ~30 ps before that edge, or it waits one cycle),
* then every 8 input cycles. Ripple delay clk -> out: 250 ps tt, 340 ps slow, 187 ps fast in
* steady state; the first edge after a release comes 15..40 ps later than that.
* Not part of this block: a refd flip-flop beside it, to retime div_rstn on the reference (the
* logic's release trails the reference edge by about 0.8 ns), planned later with the logic.
* Budget: 34 MOS (limit 34); 0.053 mA at 2 GHz (tt), plus ~15 uA of clock-gate charge drawn
* from cml2cmos. Bench: bench/tspc_div8.sp.
*
* Stage 1 is the Yuan-Svensson positive-edge TSPC flip-flop with its data from its own output
* (d = q1, so q1 toggles on every rising clk edge):
*   A  x = not d while the clock is low (p-stack, the clock pMOS next to x)
*   B  y precharged high while the clock is low; at the rising edge y = not x
*   C  q = not y while the clock is high, held while it is low
* Stages 2 and 3 are its dual (n and p swapped): negative-edge, they toggle on the falling edge
* of q1 and q2. In reset every q is high, so the clocks of stages 2 and 3 are high, which is
* their hold phase (C off): one pMOS on rstn holds each q with no fight, and no rst inverter is
* needed. Reset state: q1 = q2 = q3 = 1, out = 0.
* Each stage has its own clocked devices in B and C (a shared one leaks y into q: failures).

.subckt tspc_div8 vdd vss clk rstn out

* --- Stage 1: clk (to 2.3 GHz) -> q1; x1 = not q1 while clk is low, x1 = 1 while rstn is low:
* with rstn high again x1 falls, and the next rising clk edge samples it (the retiming).
* A pull-up: q1 low lifts x1 (~3 fF) through the clock pMOS within the low half cycle at slow
* (217 ps): 1.2u each for a 2-stack. The clock pMOS sits next to x1.
XM1a_pq a1 q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM1a_pc x1 clk a1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* Reset pull-up straight on x1, not through the clock pMOS: x1 (and so y1 low, q1 high) is then
* forced at any clk level, also with clk stuck high (cml2cmos in standby holds clk2g high).
* Through the clock pMOS it lost to C with clk stuck high (failures). 0.5u: reset only.
XM1a_pr x1 rstn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* A pull-down: q1 and rstn high pull x1 low (any time: x1 has a whole cycle); 0.6u each.
XM1a_nq x1 q1 b1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1a_nr b1 rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* B: precharge pMOS 1u restores y1 (~3 fF) in half a cycle; 2-nMOS stack 1u each discharges
* it within ~40 ps of the edge at slow, the critical step of the stage.
XM1b_p y1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1b_nx y1 x1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1b_nc s1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* C: q1 drives stage 2's four clock gates and its own feedback (~6 fF). Its fall (the edge
* stage 2 acts on) is the nMOS stack's: 1.6u each, so that it ends before q1's fall couples y1
* down far enough to turn the 1u pMOS on (0.8u made a 200 ps fall: failures).
XM1c_p q1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1c_ny q1 y1 t1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM1c_nc t1 clk vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* Hold: q1 high in reset also with clk stopped low. In reset x1 is high, so at clk high
* C pulls q1 up too and this meets no pull-down (only a ~0.1 V dip at each rising edge, until
* y1 has fallen): minimum width.
XM1h_p q1 rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- Stage 2 (dual, negative-edge): q1 (to 1.15 GHz) -> q2. It evaluates while q1 is low
* (one input cycle, 435 ps at 2.3 GHz). Its critical edge is q2's fall (stage 3 acts on it):
* B's p-stack 1.2u each lifts y2, C's single nMOS 0.8u drops q2. x2 has a whole cycle: 0.4u.
* A: x2 = not q2 while q1 is high (n-stack, the clocked nMOS next to x2); may rise any time.
XM2a_nq a2 q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2a_nc x2 q1 a2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2a_pq x2 q2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* B: y2 held low while q1 is high; at q1's fall y2 = not x2 through the p-stack. The clocked
* pMOS sits next to y2, so u2 is at vdd at every edge (the first after reset too).
XM2b_n y2 q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2b_px u2 x2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM2b_pc y2 q1 u2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* C: q2 = not y2 while q1 is low, held while high; q2 drives stage 3's clock (~4 fF).
XM2c_n q2 y2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM2c_py q2 y2 v2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM2c_pc v2 q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Hold: q2 high in reset; q1 is high then, so C is off and this meets no pull-down.
XM2h_p q2 rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- Stage 3 (dual): q2 (to 575 MHz) -> q3; two input cycles to evaluate: B 1u, the rest
* near minimum. q3's fall makes out's rise (the edge the PFD uses), q3's rise out's fall.
XM3a_nq a3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3a_nc x3 q2 a3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3a_pq x3 q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3b_n y3 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3b_px u3 x3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3b_pc y3 q2 u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* C: q3 drives the output inverter (~4 fF). The p-stack is 1.4u each so q3 rises as fast as
* the 0.6u nMOS drops it: out's duty came out 53 % with 0.6u (failures).
XM3c_n q3 y3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM3c_py q3 y3 v3 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM3c_pc v3 q2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* Hold: q3 high in reset (out low); q2 is high then, so C is off and this meets no pull-down.
XM3h_p q3 rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- Output inverter: keeps q3 (dynamic while q2 is high) off the wire and drives ~15 fF
* (flip-flop clock pin, the /4's clock gates, wire) with ~40 ps edges; p = 2 x n.
XMo_n out q3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo_p out q3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends tspc_div8
