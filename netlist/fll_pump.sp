* fll_pump.sp: dead-zone current pump of the frequency-locked helper (FLL).
* A timer starts when up or dn rises: a mirrored 15 uA discharges a precharged cmim; when it
* crosses the threshold inverter, `fire` goes high (the pulse has outlasted the dead zone DZ).
* While fire is high, up sinks and dn sources 15 uA at out; the timer precharges as soon as
* both inputs are low. fire also sets the act latch, which only act_clr clears.
* Ports
*   vdd vss   1.2 V (1.14 to 1.26 V), ground
*   up dn     CMOS pulses from pfd (up: refd before fdiv, the VCO is slow); about 8 fF each
*   en        CMOS from the logic (fll_en): 1 lets the current flow; 0 gates the current only
*   out       icp, the loop filter node (0.25 to 0.95 V): up SINKS 15 uA, dn SOURCES 15 uA
*   act       CMOS latched flag into a kit flip-flop (3 fF): set by any pulse beyond DZ, en or not
*   act_clr   CMOS from the logic: high clears act (a pulse beyond DZ meanwhile sets it after)
*   ib        10 uA sourced by the bias into this block's diode-connected nMOS
* Budget: DZ (leading input edge to fire) about 1.7 ns (1.25 to 2.2 ns over corners). The pump
* is blanked while the pfd resets (both inputs high), so charge flows only for an offset beyond
* DZ; fire and act start at an offset of DZ - t_reset. 15 uA (4x the sspd's largest mean);
* < 1 fC a cycle and < 0.1 nA at out in lock (0.44 nA at 125 C); 32 MOS (limit 32); about
* 20 uA from vdd while idle (bias only). MOS as/ad/ps/pd: the kit's own formulas for ng fingers.
* Bench: bench/fll_pump.sp (fed by the real pfd). Inner net probed by benches: fire.
* After en rises, pb takes about 15 ns to settle (10 uA into the pMOS mirror's gate and XCpb).

.subckt fll_pump vdd vss up dn en out act act_clr ib

* ---- bias: 10 uA in, mirrors at L=1u (matching and output resistance), 2u a finger ----
XMib   ib   ib  vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* W/L 4 at 10 uA: near weak inversion (Vgs 0.36 V at tt), Vdsat about 0.1 V, so the sink
* mirror stays saturated down to out = 0.25 V under its four switches.
XMleg  leg_d ib vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* leg: 10 uA (1:1) into the pMOS diode for the sourcing mirror.
XMleg_en pb en leg_d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* en = 0 opens the leg; small: it carries 10 uA with a few mV drop.
XMpb   pb   pb  vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
* pMOS diode, 10 uA: W/L 8, Vsg 0.52 V at tt, headroom for out up to 0.95 V.
XMpb_off pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* en = 0 pulls pb to vdd: the sourcing mirror is hard off, no leak into out.

* ---- dead-zone timer: a starved NOR of up and dn on a cmim ----
XMt_pu tm_x up  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt_pd tm   dn  tm_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge of tm to vdd while both inputs are low: 2u each refill 45 fF from 0 V in about
* 0.6 ns (1u left tm short of vdd after 0.9 ns gaps, see doc/failures.md).
XMt_nu tm   up  t_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt_nd tm   dn  t_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* start switches: either input lets the timer current discharge tm; small to limit charge share.
XMt_i  t_s  ib  vss vss sg13_lv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* timer current 15 uA (1.5x ib): DZ = C_tm * (vdd - V_trip) / 15 uA + gate delays.
XCtm   tm   vss cap_cmim w=5u l=5u
* 37.5 fF, the smallest cmim; with about 8 fF of gates and junctions, 45 fF on tm.
XMt_fb tm   fire vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* positive feedback: once fire rises, tm snaps low, so fire has a sharp edge from a slow ramp.
* weak (0.3u/0.5u): the precharge pMOS overcome it when the pulse ends.

* ---- threshold and steering logic ----
XMth_p fire tm  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMth_n fire tm  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* threshold inverter: 1u/0.5u puts its trip point near 0.55 vdd; it sets DZ with XCtm.
XMfb_p fireb fire vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfb_n fireb fire vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fireb: the fire switch of the sourcing stack and the set of the act latch.
XMdb_p dnb  dn  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb_n dnb  dn  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* dnb: the dn switch of the sourcing stack and the not-dn switch of the sinking stack.

* ---- sourcing stack: dn AND NOT up AND fire (en through pb); mirror at vdd, up switch at out ----
* The fire switch sits on the mirror, so only the mirror's drain is collapsed while the pump
* waits; the nodes above it sit at out and give no charge step when fire rises.
XMsr_i sr_a pb  vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
* 12.5 uA DC (1.25x the pMOS diode): its gate kick at the start adds about 20 %, so about
* 15 uA over a pulse, as the sink.
XMsr_f sr_b fireb sr_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsr_d sr_c dnb sr_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsr_u out  up  sr_c vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* not up: off while the pfd resets (both high), so a sinking pulse is never fought.
* pMOS switches 2u: about 1 kohm each, 15 mV at 15 uA, headroom up to out = 0.95 V.

* ---- sinking stack: up AND NOT dn AND en AND fire; up switch at out, fire switch on the mirror ----
XMsk_u out  up  sk_a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsk_d sk_a dnb sk_b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* not dn: off while the pfd resets, so a sourcing pulse is never fought.
XMsk_e sk_b en  sk_c vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsk_f sk_c fire sk_d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switches 1u: about 0.6 kohm each, 10 mV at 15 uA, headroom down to out = 0.25 V.
* In lock the up/dn switches at out open and close on nodes already at out: no net charge.
XMsk_i sk_d ib  vss vss sg13_lv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* 15 uA (1.5x ib).

* ---- bias decoupling: the stacks kick the mirror gates when they start ----
XCib   ib   vss cap_cmim w=20u l=20u
* 600 fF: a 2 fC kick moves ib by 3 mV (50 mV without it, the gate load is 40 fF).
XCpb   pb   vdd cap_cmim w=12u l=12u
* 216 fF to vdd holds the pMOS mirror's Vsg; en rising then settles pb in about 15 ns.

* ---- act latch: set by fire (pMOS on act), cleared by act_clr (nMOS on act) ----
XMl_set act fireb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMl_clr act act_clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* set 1.5u, clear 1u: with both on, clear wins, and set wins once act_clr falls.
XMl_kp act actb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl_kn act actb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* keeper inverter onto act: L=0.5u, ten times weaker than set and clear, yet it resolves a
* runt set (a pulse that ends just at DZ) within a few ns.
XMl_ip actb act vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMl_in actb act vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sense inverter of act, minimum size.

.ends fll_pump
