# Design failures

One entry a failure met while designing: what failed, its cause, its fix. Newest last.

## Development deck

- **The behavioural loop deck crashed ngspice (signal 11) before its first time point.** Cause:
  the behavioural bias drove ideal currents into the stand-in consumers' ib ports, which had no
  DC path (ngspice 45 with XSPICE crashed on the floating nodes instead of reporting a singular
  matrix). Fix: each stand-in current has 5 kohm to vss (bench/behavioural/bias.sp).
- **The behavioural loop first ran 1.5 MHz off its lock voltage.** Cause: the trapezoidal rule
  at 5 ps steps shifts a 4 GHz resonator by about 0.04%, so the hand figure of the lock voltage
  was 10 mV off, and the loop spent its run pulling C1. Fix: bench/loop.py finds the lock
  voltage from free-running runs with the same time step before the lock run.

## bias

- **ib_vco to ib_buf ratio 2.15 in place of 2.** The reference nMOS (W/L 8) sat in weak
  inversion, so its current went near-PTAT and its mirrors matched badly. Fix: W/L 2 (strong
  inversion, Vgs 0.50 V) and pMOS W/L 6; ratio 2.03.
- **vptat squeezed at hot (output pMOS out of saturation).** The PTAT pair was deep in weak
  inversion at 2 uA, and the big device's leakage at 125 C matched its bias. Fix: smaller
  devices at 4.4 uA, R2 rescaled.
- **pd at 125 C left 1 uA in each 50 uA output and 0.42 V on vptat.** Only the nMOS gates were
  clamped; the pMOS gates floated down on leakage. Fix: pMOS pull-ups on both pMOS gate nodes.
- **vptat moved 12 mV for a 60 mV supply step.** Drain-induced threshold shift in the PTAT
  pair's big device. Fix: a cascode on it; now 4 mV.

## vco and coil

- **Band range too wide and too high (4.86 to 3.59 GHz).** Too little fixed C and too big a
  bank. Fix: a cmim across the tank and a scaled bank.
- **Coarse-bank Q about 20: amplitude 0.65 V at code 31 against 1.15 V at code 0.** 80 ohm of
  switch in series with each 28 fF. Fix: 15 um of switch per unit (Q about 50).
- **MSB step 45 MHz against a mean of 28 MHz.** Bottom-plate parasitics are a larger share of
  the small bits. Fix: each bit's cap sized from its measured step.
- **K_vco fell to 83 MHz/V above vtune 0.8 V.** A single varactor section is fully inverted
  there. Fix: a second section AC-coupled and biased at 0.35 V (the plan's staggered offsets).
- **Start-up margin 2.9x at tt with a 160 um pair.** Fix: 320 um pair, less fixed cmim.
- **Fine-unit ramp 0.9 us.** Fix: 310 kohm x 4.5 pF; 999 ns at fast, still marginal (open).
- **Bias diode starved (4u/2u needed Vsg 1.53 V at 100 uA); with the real bias the VCO's ib
  node collapsed.** Fix: a 30 um diode (Vsg 0.76 V) and a 70:1 tail.

## vco_buf, cml_div2, cml2cmos

- **vco_buf 2.25 mA at a 40:1 mirror.** Unequal Vds of the tail and diode. Fix: 34:1.
- **cml_div2 10 % short of current.** Clock bias at 0.6 vdd put the tails in triode. Fix: bias
  at 0.72 vdd, a wider enable switch, tails at 18:1.
- **cml2cmos duty 58 %, and 39 to 55 % when the inverter was resized.** A fixed inverter
  threshold against a swing and edges that move with the corner. Fix: the inverter AC-coupled
  and self-biased through its own output; 47.8 to 50.7 %.
- **vco_buf cannot give 0.4 V peak a side at a common mode of vdd - 0.25 V** (the first
  interface asked for both): resistor loads cannot swing above vdd. Now vdd - 0.29 V and
  0.31 V peak a side; the lane driver takes that.

## tspc_div8 and tspc_div4

- **A clocked nMOS shared by two sections leaked: 45 uA in reset.** Fix: one each.
- **q1 fell in 200 ps.** The falling output coupled onto its own pull-up's gate. Fix: resized.
- **The first edge after a release came 60 ps late, varying with the release phase.** A middle
  node left near 0.2 V by the reset. Fix: devices reordered.
- **Reset failed with the clock stopped high (190 uA, out high).** The reset pull-up went
  through the clock pMOS. Fix: the reset pMOS drives the node directly.
- **Open (div4):** with the clock stopped during a reset, the first stage takes its state only
  at the next rising clock edge.

## ref_buf and sspd

- **Held amplitude 0.2 V a side.** A 0.5 um switch into a 3.4 fF hold cap plus the pair's gate
  was too slow at 4 GHz. Fix: no hold cap, switch n 1u / p 2u; 0.39 V.
- **Pair drains straight into out: 0.7 uA offset at out = 0.25 V.** The common source floats
  above out between pulses and the device conducts backwards. Fix: mirrored sink path.
- **Mirror diodes reset between pulses: no output current.** Recharging took longer than the
  pulse. Fix: resets removed.
- **Mirrors at L = 0.26 to 1 um: offset -164 to -280 nA.** DIBL in weak inversion. Fix: L = 4 um
  and the sink mirror at W/L 1/9; -20 nA at tt.
- **Pulse 1.39 ns.** Delay RC too large. Fix: 1.06 ns.
- **The whole PLL's operating point did not converge** (gmin and source stepping failed, the
  transient start ran for minutes): found by swapping blocks for their stand-ins, then parts of
  the sspd, to the dummy sampler's 1.4u x 1.4u cmim hold caps on nodes that are floating at DC
  (the dummy's switches are off). Fix: the dummy's hold load is the gate of a device equal to
  the pair's (which also matches the main hold nodes' load at every level); the operating point
  now converges at once.
- **Open:** 66 to 78 % of the pump charge reaches out after the pulse (the mirrors at about 1 uA
  lag the 1 ns pulse: a pole of 10 to 20 ns); K_pd spreads 1.22 to 2.97 uA/rad over the corners
  (the pair is in weak inversion); the offset is within 22 nA only at tt.

## pfd and fll_pump

- **PFD reset delay 400 ps, t_reset 716 ps.** Long-L inverters in the reset path. Fix: minimum
  L; 136 ps of delay.
- **Open: t_reset 0.38 ns at tt, not 0.15 ns.** The kit flip-flop's own reset-to-Q is about
  250 ps.
- **The pump fought itself during the PFD's reset:** spikes of 60 to 100 uA of the wrong sign.
  Fix: each stack blanked by the other input.
- **Bias gates kicked 20 to 50 mV at each pulse.** Fix: 600 fF and 216 fF decoupling cmims.
- **Slow fire edge (0.5 ns).** Fix: weak positive feedback onto the timer node.
- **act latch stuck mid-rail after a runt fire.** Fix: shorter keepers, a wider set device.
- **Timer not recharged in 0.9 ns gaps, so DZ shrank with offset.** Fix: 2 um precharge.
- **Open: leak at out 0.25 nA at 125 C against 0.1 nA.**

## loop_filter and win_comp

- **Preset too slow (409 ns at tt).** The tap's source resistance. Fix: 2.2 kohm unit, wider
  switch; the preset drives C1's node, not vtune.
- **Standby leakage 1.5 nA at slow.** pMOS diffusions leak 20 to 85 pA/um into the well at
  125 C. Fix: nMOS-only preset switch, 0.5u iso pMOS; 0.11 nA.
- **Iso switch dropped 236 mV at 10 uA (slow).** Threshold and body effect of a 1u/0.13u nMOS.
  Fix: 3u/0.3u; 35 mV.
- **win_comp offsets of 18 to 30 mV.** The hi pair in triode at 0.95 V, and the lo output could
  not swing past the inverter threshold. Fix: low-voltage pMOS load, W/L 2 pair, a matched
  second stage.
- **win_comp drew more with en = 0 than with en = 1.** A pull-up ran backwards into the mirror.
  Fix: the diode always tied to vss and a weak pull-up.
- **The plan's high tap (0.80 V) broke the second review's rule (S3).** Fix: 0.68 V.

## lane_driver

- **Tail mirror 22 % high.** Narrow-width effect between 10 um and 2.5 um fingers. Fix: every
  mirror device built of the same 2.5 x 0.5 um finger.
- **Output swing 236 mVpp.** The pre-driver's tail in triode on vco_buf's common mode. Fix: a
  14u/0.13u pair, a 250 ohm load.
- **Offset 3.5 mV with the pre-driver DC-coupled (sigma of duty 0.42 % at tt).** Fix: an
  AC-coupled interstage; 0.21 %.
- **Duty read 68 % once AC-coupled.** The bench's source started at a switched level and
  charged the coupling caps to one side. Fix: the drive starts at its common mode and the bench
  settles 10 ns before measuring.

## The closed loop

- **The first transistor loop at typical never locked: the phase error walked 0.4 ps/ns and
  slipped a VCO cycle every 350 ns** (bench loop, 750 ns, tt, ratio 15.9887; the slow and fast
  runs did the same). Causes, found from the lock run's vectors and a VCO run of 3 us:
  (1) the sspd's pump saturates: its nMOS pair is in weak inversion with a 1.2 uA tail, so
  beyond about 20 ps of phase error it gives at most tail x D, about 0.3 uA mean, which moves C1
  by 7 mV/us, about 1.1 MHz/us; (2) the VCO's frequency after its start moved by 3 to 4 MHz
  within 300 ns: vtune dips about 10 mV as the tank starts to swing (the varactors draw charge
  from C2) and C1 refills it through R, so the lock voltage found from the first 4 ns of a
  free-running VCO was 10 mV off; and the AC-coupled varactor section's gate bias (50 kohm,
  10 uA divider) took about 100 ns to settle. A frequency step of a few MHz then needs
  microseconds of saturated pump, and the loop slips meanwhile.
  Fixes: bench loop takes the lock voltage as the vtune that the VCO saw over its measured
  crossings (its time average), not the value it started from; the varactor section's bias is
  10 kohm from a 50 uA divider (settles in about 12 ns; K_vco, band step and R_p unchanged at
  tt); the lock run keeps the sspd's gear (the wake gain step, x3.6 gain, about x9 pump current)
  for its first 300 ns, as the plan's wake does. With all three the loop locks at tt in about
  460 ns from 62 ps (0.07 ps peak-to-peak over the last 16 cycles of 600 ns); with the first two
  and no gear it had not pulled in from 40 ps by 600 ns (12.9 ps peak-to-peak).
  Open: the pump's saturation (its linear range is about +-20 ps) stays a first-cut limit of
  the sspd; a degenerated pair with a larger tail would widen it.

## The whole deck at the crossings

- **No operating point at ss, 1.14 V, -40 C** (bench/cold_start.sp, the whole PLL free-running
  in band 16): dynamic and true gmin stepping, source stepping and the transient operating
  point all failed. Cause: nodes that only leakage ties to a level (off switches' middle nodes,
  the keeper-held ladder, latches' internal nodes) float once leakage vanishes in the cold.
  Fix: a 1 Tohm shunt from every node to ground in every run (`[spice] options` in
  signoff/haglo.toml, `.option rshunt` in the hand runs' header of haglo/corners.py); it adds
  about 1 pA a node against the filter's 0.5 nA budget. The operating point then converges and
  the VCO runs at 4.034 GHz (24 s of CPU); the case is row cold_start of signoff/haglo.toml.

## Repairs of the first cut: coil and vco

- **Start-up margin 2.82x at slow once the coil's R had its temperature coefficient** (Q 7.4 at
  125 C, loaded R_p 182 ohm). Fix: a 480 um pair (gm 31.2 to 36.6 mS) and a smaller fixed cmim to
  keep the bands; 3.35x. A 400 um pair gave 2.95x, an 80:1 tail 3.05x for 1.1 mA more.
- **Fine unit's ramp 0.999 us at fast.** The control RC was 1.4 us (1.12 us at fast). Fix: a
  458 kohm control resistor; the unit's capacitance ramps over 1.35 us at fast, control tau
  1.65 us.
- **A second operating point after a transient put the tank at 2.65 V** (the coupled-inductor
  element's DC state). Fix: the coil written in T form (0.5 nH arms, -0.1875 nH to the tap),
  the same impedance by AC, differential and common mode.
- **A coarse code switched inside one transient read up to 500 MHz wrong:** the bank's bottom
  plates settle over about 100 ns through their 120 kohm pull-ups. Fix: each band of the table
  from its own operating point.
- **An .ic kick of +-0.5 V read 43 MHz low:** the operating point charged the coupling caps to
  the forced level. Fix: a 1 pC current kick at t = 0.
- **vtune on 1 kohm alone dipped 10 mV as the tank started; short runs read up to 9 MHz high.**
  Fix: 34 pF on vtune in the VCO decks, as the filter's C1 + C2.
- **The tank's coefficient was -0.33 to -0.43 MHz/C with the real bias** (-0.08 with an
  ideal 100 uA): the constant-gm current rises 43 % at 125 C and holds the amplitude, where a
  constant current let it fall and cancel the intrinsic drift. Over the plan's 0.3 MHz/C, and
  at fast the model's ramp from 125 to -40 C ran the fine bank out (72 MHz of drift against
  68 MHz of room, 12645 slips). Fix: ib_vco is 62.5 % constant-gm and 37.5 % from a V_GS/R leg
  that falls with temperature (netlist/bias.sp): -0.239 / -0.216 / -0.250 MHz/C at tt / slow /
  fast (bench vco), start-up 3.26 at slow, the other outputs of bias unchanged (1.7e-5). A first
  cut of the leg (W/L 4) leaked 1.7 uA with pd high at fast and 125 C: W/L 1 and an 8x output.
- **f(t) through one fine-unit switch showed 0.66 MHz at tt, not the static 0.99 MHz:** the VCO
  drifts +0.4 MHz over the first 1 to 2 us after a start with nothing switching (the other
  units' wells settling). A run with no switch subtracted gives the unit: 0.87 MHz, 10..90 % in
  1.81 us, which the C(t) method of bench blocks (1.88 us) agrees with.

## Repairs of the first cut: detector, reference buffer, filter

- **The pulsed-tail pair delivered almost no current:** the degeneration rppd's capacitance fed
  the tail through the 1 ns pulse. Fix: tails always on, the current steered at the drains.
- **nMOS steering switches cut off** (body effect at about 0.76 V). Fix: the steering devices
  set that node; 20 um wide; mirrors at Vsg about 0.55 V.
- **Gear devices on the mirror gates (about 500 fF) starved the mirrors.** Fix: the gear
  switches the output devices only (x9 into out).
- **-0.5 uA offset:** the sink mirror's node at 0.4 V against out at 0.6 V. Fix: sink mirror
  trimmed to 10:1.
- **Gain spread and triode at the ends:** the hold common mode was ib x R, which follows the
  bias current's temperature rise. Fix: the common mode from a diode stack.
- **Characteristic flattened (clip/K_pd 0.8):** refb rose in 44 ps, so the sampling instant
  moved with the tank level. Fix: larger drivers (ref falls in 17 ps, skew 3 ps).
- **Offset and gain from the slide wrong by about 0.3 uA:** about 38 % of a cycle's charge
  arrives in the next cycle. Fix: a static phase step at the lock phase, and that spill removed
  from the slide.
- **Filter R read 260 ohm high:** the 1 Gohm DC bias at 10 kHz. Fix: admittance at 100 kHz.
- **The pump pulse ended 23 ps before the track edge at slow, at the worst clk2g phase** (the
  pulse can end 1.5 clk2g cycles plus clock-to-Q and a gate after the arming edge; the /2's
  phase against the reference is arbitrary). Fix: the input stage is a NOR of refin and a late
  copy of it, which delays only the track edge; worst-phase margins 354 / 301 / 387 ps at tt /
  slow / fast.
- **Open, F1 (loop-gain spread), attempt 1:** g_m by an rppd degeneration tracking the filter's
  R and the pulse counted in VCO cycles bring K_pd x R from a spread of 2.4 (K_pd alone) to
  1.49. **Attempt 2:** the same with the reference buffer's later track edge gives 1.43 (bench
  blocks, detector and filter parts, three corners, -40/27/125 C); the rest is mostly
  temperature (K_pd +22 % from -40 to 125 C at tt, R +3 %), which a smaller share of 2/g_m in
  the degenerated g_m would not remove. The model's bandwidth rows at each corner say whether a
  third attempt (the 2-bit gain code of the plan) is needed.
- **F1, attempt 3 (where the process spread comes from):** K_pd x R runs 0.0133 at slow against
  0.0162 at fast (27 C). Zero-volt probes in a copy of the detector, bench blocks' gear-0 deck
  with its phase step moved to 96.5 ns so that the bias has settled (scratch decks, not kept),
  split K_pd's fast/slow ratio of 1.498 into: the held swing per radian 0.975, the pair's g_m
  1.337 (R 1.220, so g_m x R 1.096: 2/g_m1 is about 43 % of the degenerated 2/g_m, and the tail
  moves 1.45 from slow to fast), the pump window 1.073, the steering share 1.028 and the mirrors
  1.042; their product is the measured ratio. The window: the steering switches took pulse itself
  on 49 um of gate, and with their sources at x1 (0.505 V at slow, 0.708 at fast) they opened
  only near its top, where pulse is 0.72 ns wide at slow and 0.84 at fast. A buffer of its own
  for the steering (the window is then pulse's width at 0.45 vdd), R_deg 7.0 kohm and the mirror
  diodes x1.04 bring slow/fast to 0.932 and the model's bandwidth to 3.00..4.48 / 2.94..4.62 /
  3.30..5.08 MHz at tt / slow / fast (bench blocks by hand, every part), inside 2.9..5.2. It
  broke row wake_error: 4.83 / 6.30 / 5.28 ps against 5. Swapping groups of the new detector's
  figures into the old parameter set (the wake runs of bench/logic_runs.py on each) puts the
  whole rise in the characteristic's even part: the old characteristic scaled by 1.09 gives
  4.06 ps at slow, the new one's odd part with the old even part 4.11, the new one whole 5.75.
  That even part is the offset's drift with temperature (slow 24 / 37 / 69 nA, fast -74 / -29 /
  46 nA at -40 / 27 / 125 C, against 7 / 11 / 28 and -89 / -48 / 10 before), from the sink path's
  10:1 nMOS mirror, whose ratio falls from 0.122 to 0.101 between 5 and 100 uA at slow and which
  the longer window drives harder. The window's end also moves about 200 ps later: with clk2g 72
  ps after the sampling edge at slow, 125 C, it ends 185 ps before the track edge (381 before).
  Fix: the sink path's nMOS stage a self-biased cascode (a 3 kohm rppd from its pMOS into the
  diode lifts the cascodes' gates, so that every bottom device sits at one Vds and out no longer
  sets it), its pMOS 57.4u against the diodes' 52.7u to set the offset's level; the offset's
  drift from -40 to 125 C is -16 / +17 / +22 nA at slow / tt / fast against +21 / +63 / +98
  before (the detector part by hand). bench blocks by hand, every part, three corners: bandwidth
  3.00..4.47 / 2.96..4.62 / 3.23..5.07 MHz, inside 2.9..5.2; margin at least 59.5 / 56.8 / 58.9
  deg (geared 55.7 / 43.5 / 55.7); wake error 2.70 / 3.33 / 3.86 ps (3.81 / 4.65 / 4.48 before);
  ramp error 4.93 / 5.23 / 4.95 ps (8.79 / 8.30 / 8.71 before); K_pd x R 0.0143..0.0146 at slow,
  0.0152..0.0172 at tt, 0.0157..0.0193 at fast (spread 1.35 against 1.43; slow/fast at 27 C
  0.914). Left: the offset's level at slow is 46 to 63 nA (7 to 28 before), the gear-1 clip at
  slow stays under its requirement, the release charge at fast, 125 C is 10.1 fC (5.0 before),
  and the window's later end (185 ps before the track edge at the worst clk2g phase).
- **Open, row bandwidth_low, attempt 3 (a flatter K_vco):** the model's rows put the least
  bandwidth at the window's ends, where the varactors' C(V) flattens. Measured at tt, 27 C, band
  15, vtune in 50 mV steps (the VCO bench's deck with its own sweep; scratch decks, not kept):
  the two sections staggered by 0.35 V give K_vco -88 to -162 MHz/V over 0.25..0.95 V (1.85);
  staggers of 0.45 / 0.50 / 0.55 V give 1.66 / 1.78 / 1.77; three equal sections at 0, 0.30,
  0.60 V give 2.01, at 0, 0.25, 0.50 V 1.81; a third half section at 0.70 V 1.78; unequal widths
  (A 24.5u, B 31.5u at 0.45 / 0.50 V) 1.90 / 1.97. No section can flatten the low end: its
  transition would need a gate below ground. With K_pd x R at 1.43, even 1.66 leaves a loop-gain
  spread of about 2.4 against the 2.4 that 2.5..6 MHz allows, with no margin. The plan's 2-bit
  gain code from two counts at the search sets a band's mean gain, not the change across the
  window during drift, so it cannot remove this either. What would: a window of 0.35..0.85 V
  (K_vco 1.48 with the 0.45 V stagger) with a fine bank of about twice its range to keep the
  drift room; an architecture change (the fine bank's width, the logic's fine code, the model's
  table), not made. The model's VCO table has 5 vtune points, so its segments at the window's
  ends average K_vco over 0.17 V and read about 10 % high against the local figure at 0.92 V.
- **Open: clip at ss, 1.14 V, -40 C** is 0.96 / 0.95 of K_pd sin(2 pi 40 ps/T_vco) (gear 0 /
  1), 1.02 to 1.10 at the three corners; **static phase error at the window ends** +8.6 /
  -9.0 ps at out = 0.25 / 0.95 V (the output devices' Vds; no headroom for cascodes at 1.14 V).

## Repairs of the first cut: helper chain

- **cml_div2 did not divide at ff, 1.14 V, 125 C:** with a 0.2 V clock the clock pair steers
  only part of the tail there, and a hold pair equal to the track pair could not regenerate (the
  threshold lay between 12 and 14 um). Fix: hold pairs 24 um; divides 3.4 to 6.5 GHz at every
  point tried.
- **cml2cmos lost full swing above 2.5 GHz out at ss, 1.14 V, -40 C** (a 200 uA tail with the
  bias 23 % low). Fix: 6:1 tail (300 uA); 2.75 GHz.
- **The dead zone followed the bias current: 2.7 ns at -40 C, 1.4 ns at 125 C, so the budget
  failed hot.** Fix: the timer discharges through an rppd into its cmim (an RC timer).
- **The first RC timer put Vt into the dead zone** (start switches above the resistor acting as
  source followers: 3.0 ns at ss, -40 C). Fix: switches below the resistor.
- **The dead zone for UP was 0.15 to 0.25 ns longer than for DN:** the precharge stack's middle
  node joined only for UP. Fix: two stacks in opposite order.
- **The timer recovered 0.6 ns after each pulse at ss, -40 C:** a 1 um precharge against the
  feedback device. Fix: 2 um.
- **Stale UP through a re-phase (F8).** Fix: pfd port rstn clears both flip-flops while the /8
  is held.
- **Open: the dead-zone budget fails by 33 ps with ss transistors and bcs passives** (slow
  flip-flop reset, short RC dead zone). **Open: fll_pump leaks 1.3 nA (tt), 6.0 nA (fast) at
  125 C** into the pump node (its switch stacks); in lock about 0.1 ps of static phase, and in
  standby the iso switch keeps it off C1 and C2.

## bench blocks and the model

- **The model refused the measured charge response:** it took the cumulative share as rising
  from 0 to 1, and the measured incremental charge of the pulsed pump dips to about -1 of the
  cycle's charge in the first 0.5 ns (the steering's switching moves charge out and back) before
  it rises to 1 by 10 ns. Fix: the model takes the measured share as it is, negative pieces
  included.
- **A test passed with a planted factor of 2 on charge:** pytest.approx keeps an absolute
  tolerance of 1e-12 when only rel is given, so femtocoulomb comparisons always passed. Fix:
  abs=0 on every comparison of a quantity below 1e-12.
- **The sampler's drive was a fixed 0.5 V sine** while the VCO's amplitude is 0.43 to 0.47 V a
  side (K_pd about 10 % high). Fix: bench blocks drives the detector's deck at the amplitude its
  VCO part measured at the same temperature.

## The logic around the measured figures

- **With tt's measured figures every cold start of bench logic ends LOST** (18 cases, 10 miss;
  the stand-in parameter set of tests/cases locked): after the re-phase, the PFD misses the refd
  edge that released the /8, the divided edge (0.70 ns after refd at tt) comes first, and DN runs
  about 3.3 ns every cycle, so act fires at each watch. Cause: the /8's release is not retimed on
  refd and the PFD's refd path has no matched delay (second review, S2); the first cut's loop
  bench hides it by placing the release itself. Fix: a kit flip-flop on refd beside the /8
  retimes div_rstn, and two delay cells and a buffer in the PFD's refd path (749 ps at tt)
  outlast it (206 ps), so the PFD pairs the releasing refd edge with the first divided edge; on
  tt's measured figures bench logic's cold starts lock (20 cases, no failure).
- **drift_to_code_0 and drift_to_code_15 end LOST after two fine steps** (listed misses of bench
  logic): the cases move the reference by 4.8 MHz (76 MHz at the VCO) in 200 us, 0.38 MHz/us at
  the VCO, three times what one fine unit (about 0.9 MHz) every least spacing (8.2 us) can
  follow, and fifty times the specification's ramp; vtune leaves the window and the loop slips.
  The same cases ten times slower (drift_slow_to_code_0 and _15, added beside them) run the bank
  to each end and back. Cause: the cases' rate, not the logic; they stay in as listed misses.
- **The wake run stopped at the first restart that did not relock** (fast: 161 of 192 restarts
  run, then an error): the bench broke its loop on a miss. Fix: every restart phase runs, and a
  miss is a figure (wake_relock_misses), not an error.
- **ACQUIRE never ended on "no act for 1024 cycles":** before the re-phase the divided edge can
  rest where act fires but the FLL pump does not. Fix: ACQUIRE ends on the first 256-window count
  on target after at least 2 us of FLL, with act held cleared.
- **The reset test saw 20 unknown outputs:** the bench top started rst_n at 0, so no edge reached
  the asynchronous resets. Fix: rst_n starts unknown and is driven low. (Bench, not logic.)

## The model against the transistors

- **model_error_pct read 133 % at tt on the first comparison:** the transistor bench's errors
  are not wrapped into one VCO period (its first edge read -188.8 ps, which is +61.2 ps less a
  period). Fix: the difference and the start error are taken within +-T_vco/2
  (haglo.measure.trajectory_error_pct, with tests); 27.3 %.
- **Open: 27.3 % against 20 %** (bench/loop.py --compare at tt, doc/lock_transient.png). At the
  gear's release (300 ns) vtune jumps 13 mV and the transistors' error swings 10 ps; the
  model's filter switches R/3 to R and x9 to x1 with no charge of its own, so it misses the
  kick. Between 50 and 300 ns the model also sits about 6 ps below, and its static error is
  1.2 ps (the characteristic's offset against the static step's, 55 nA). Fix: bench blocks'
  detector part measures the release (31 to 55 fC over the corners and temperatures, a kick
  mode of bench/blocks_sspd.sp) and the pump's output conductance, and the model adds the
  release charge in the period where the gear falls: 8.4 % on the same run.
- **model_error_pct read 205 % at tt in the two-run bench:** the model's /16 edges were placed on
  refd, and with the PFD's new ref-path delay its first pairing came out UP-first by 3.2 ns, so
  the model's FLL fired every cycle and, once the gear fell, pulled the model off frequency.
  Fix: the model's /16 edges are placed where the settling run's lie (div_lead_ps, measured on
  its last 16 edges, with tests), and its filter starts from the settling run's C1 and vtune at
  the first sampling instant (vtune is still recovering the tank's start dip there): 3.9 % at
  tt and 6.4 % at slow on the same runs. At fast it still read 227 %: the settling run's /16
  edges lie 0.23 ns after the sampling instant, before the first VCO crossing that the model
  can divide, so the model's first /16 edge came a period late and its PFD paired across the
  period. Fix: the model's PFD skips a refd edge more than half a period ahead of its first /16
  edge, as the transistors pair each edge with the nearest (test on three placements): 8.9 %.

## Bench loop in two runs

- **The check run's ratio read 15.9988 at slow** (row lock_ratio wants 15.999 to 16.001): the
  transistor VCO, started from the stand-ins' lock vtune, runs about 0.3 MHz off the fitted line,
  and 17 cycles are too few for the loop to pull that in. Cause: the specification's two-run form
  asks the check run for the right count and a correction of the right sign, not the settled
  ratio, which belongs to the settling run like the settled error. Fix: row lock_ratio reads the
  settling run's ratio; the check runs print check_ratio and check_count_misses (reference cycles
  without exactly 16 VCO cycles, 0 at every corner run).
- **The check run's correction sign was not conclusive:** with the same frequency miss the phase
  drifts during the check run whatever its start, so C1's and vtune's moves showed the drift as
  much as the correction. Fix: two check runs, the first edge 3 ps after and 3 ps before the lock
  point; their difference is the correction (right sign at tt and slow: C1 -0.35 mV and vtune
  -1.6 mV for a +6 ps start difference, K_vco negative).

## The gear's release

- **Row wake_error read 5.05 ps at tt and a cycle slip at fast** once the model took the gear's
  release (attempt 1: the charge measured and modelled, not removed): the x9 legs were switched at
  their sources, and when gear fell they went on conducting from those nodes into out, 31 to
  55 fC, a phase kick of about K_vco x q x R (13 ps at tt). Fix (attempt 2): each leg's drain
  reaches out through its own complementary switch, which opens before the source switch (gear
  through a buffer that switches near vdd), and rests on d1 or d3 in gear 0: -0.8 to 5.3 fC over
  the corners and temperatures, every other detector figure within about 3 %. Two designs before
  it were dropped: the legs' current steered into the mirror diode (10 to 13 fC at fast, 125 C,
  the diode's node moving 20 to 70 mV), and the legs' gates switched to the rails (the gear ratio
  spread to x8.7 .. x11).
- **Open: wake_error still reads 8.98 ps at fast** (3.39 at tt, 3.16 at slow) with the release
  cut: the cold cases (asleep at -30 C, woken at -40 and -20 C) read 8.5 to 9 ps at every restart
  phase, so it is the 10 C step's 2.7 MHz, not the phase, that the loop is still pulling in at
  1 us; at fast the cold lock point sits high in the window (its top 0.997 V at 1.26 V), where
  K_vco and the bandwidth are lowest. Next: the window's top from a supply-independent
  reference (signoff/pending: window_supply).
- **A release under a femtocoulomb broke the model's parameter set:** bench blocks divided the
  release's charge against time by its end value, and 0.2 fC through the run's own step error
  (about 0.5 fC) gave shares of several times the whole, which the model refuses. Fix: a release
  under 2 fC is taken as arriving at once (with tests).

## Benches at the crossings

- **bench fll_pump found no dead zone at three crossings** and little charge at 2.6 ns at the
  fourth: the PFD's new ref-path delay (619 to 937 ps) moves every offset the bench sets at the
  PFD's pins by that much at its flip-flops, so the UP sweep never reached DZ. Fix: each divided
  input passes a copy of the ref-path delay (the same three kit cells), so the offsets are the
  flip-flops'.
- **bench pfd's release pairs read 229 to 279 ps apart against a check of 100 ps** at the
  crossings: the check assumed equal widths, while the pair differs by the offset of the first
  divided edge from the delayed reference, one VCO period with the /2's other parity. Fix: the
  check allows two VCO periods (500 ps); a stale UP differs by ns.
- **The model's VCO table stopped at 0.95 V** while the comparators' V_hi follows the supply to
  about 1.0 V at 1.26 V (and V_lo falls to 0.24 V at 1.14 V): beyond the table the model held f
  flat, so the loop ran open where drift tracking takes its steps (fine steps peaked at 78 to
  96 ps in a what-if run at fast). Fix: the VCO part runs points beyond the window too, in the
  bands in use, and fills the other bands from the varactor's share beyond the window's edge.
  At 0.20 and 1.05 V the segment beyond 0.95 V averaged the varactor's flat end (K_vco 36 to
  46 MHz/V) and put it on the window's top few mV (0.9535 V at tt, 125 C): phase margin 48.3 deg
  at tt; the points are 0.22 and 1.00 V, the window's reach at the supply's ends.

- **The class's preset tap did not settle before the first count at crossing A:** from 0 V to
  the high tap within 5 mV took 537.8 ns at ss, 1.14 V, -40 C (454 ns mid to high; 516 ns with
  wcs passives) against the 0.5 us that the logic waited after TEMP_CLASS. Fix: the first wait
  after the class's tap is chosen is its own, PRESET_CYC = 48 clk_log cycles (0.77 us); the SAR
  steps keep SETTLE_CYC = 32, since vtune then stays on the tap. bench logic at tt: 24 cases, 0
  failures, the one listed miss as before (`python3 bench/logic.py --out build/runs/lead2/logic`);
  doc/crossings.md judged again on the same runs.

## The drawn detector (layout/sspd.py)

- **NBL.a, 20 errors:** ntap1 draws its own nBuLay and the deck grows nBuLay inside wide NWells;
  together they left slivers under 1 um. A 1 um NWell margin mended it but cost area and pushed
  the pair away from the samplers. Fix: NWell as one box a device with low bridges between them,
  so that a tie sits where nothing is grown; that met NBL.b (12 errors), mended with 1.0 um
  between a tie and a pMOS.
- **M1.d, 89 errors:** via pads 0.29 um square, under the 0.09 um2 least area. Fix: 0.31 um.
- **M3.d (12) and M4.d (15):** via-stack pads and short tracks and trunks under the least area.
  Fix: pads 0.31 x 0.50 um, tracks at least 0.8 um and trunks at least 0.6 um long.
- **LU.a, 1 error:** the 40 um row of XMP1/XMP2 had p+ more than 20 um from a well tie. Fix: an
  ntap between the two middle units, which keeps the ABBA symmetric.
- **M1.b, 2 errors:** on the 0.15 um XMg1n the drain pad and the gate pad were too close on the
  diagonal. Fix: its gate contact 0.35 um from the active.
- **K_pd fell by a quarter on the extracted cell:** the first floorplan (the pair in a row of its
  own, the hold nodes on Metal4 trunks) put 10.3 fF on hp and 5.5 fF on smp against 7.6 fF
  coupling caps: K_pd 1.12 / 1.02 uA/rad at tt / slow against 2.01 / 1.87 on the schematic
  (bench sspd_row of signoff/sspd.toml). Main and dummy also differed, as tracks were packed by
  their left ends. The pair and its hold loads moved into the sampler row (hp 8.0 fF), the gates
  contacted below the fingers (5.6 fF), the sampler tracks nearest the row and spaced (hp 5.09,
  hn 3.91, smp 3.23, smn 3.81 fF, main and dummy equal; each node shares a track with its mirror
  image): K_pd 1.52 / 1.34 / 1.67 at tt / slow / fast. Removing every wiring cap of the extracted
  deck gave 2.215 at tt, removing only the sampler nodes' 2.208, so the loss is the hold nodes'
  wiring against the coupling caps. Fix: the coupling caps 2.7 x 2.9 um (11.7 fF) in
  netlist/sspd.sp, so that the drawn hold node halves the held swing as the schematic's did:
  2.05 / 1.80 / 2.24 uA/rad on the extracted cell (`signoff run signoff/sspd.toml`). The tank
  carries about 8 fF more a side.
- **The extracted detector cut the wake margin at slow:** on the extraction the clip fell about
  8 % at 125 C (gear 1 11.8 -> 10.8 uA at slow) and K_pd at slow, 125 C 1.61 -> 1.54 uA/rad, so
  the pull-in after a wake from 115 to 125 C is slower: wake error 3.33 -> 4.55 ps at slow (tt
  2.70 -> 2.34, fast 3.86 -> 2.45; `signoff sim signoff/haglo.toml blocks --corner C` by hand).
  The row holds with 9 % left; no fix yet (the gain spread, sspd_gain_spread, is its cause).
- **The out-of-range residual moved to the other end:** the extraction's 8 fF a tank side lowers
  every band by about 10 MHz, so at tt 239.75 MHz (4 MHz below the range) now ends the search on
  band 20, inside the reset window, and locks at 16x, while 260.25 MHz ends in BAND_FAIL. The
  window's rule (every band the search can keep for 3.9..4.1 GHz over the corners) still gives
  9..20, so it is kept; the miss is listed (ref_239m75_reset_window, reset_window_reach).

## Noise and spur


- **The charge kicks read non-linear at first:** the kick at twice the charge landed at another
  phase of the cycle than the first, and the ratio read -14.6 % from 2 at tt. Fix: the 2x kick
  lands at the first kick's phase (within 0.8 % of linear at every corner).
- **The VCO misses the plan's phase-noise budget:** L(1 MHz) -108.6 dBc/Hz at tt, 27 C against
  -115 (estimate); white noise alone gives -117.7. Cause: the bias current's flicker noise,
  mirrored about 70 times into the tail (XMdio 30u against XMtail 2100u), below the tail gate
  filter's 12 MHz pole. A pushing run (+-100 uA into the tail at tt) gives -12.8 MHz/mA against
  -7.8 from the ISF's dc, so the flicker's upconversion may read about 4 dB low. Not mended
  (listed, vco_pn_budget); the jitter row holds by a wide margin (0.17 to 0.24 ps).
- **An oscillator behind rs saw no kickback:** with the ideal-tank h the spur at tt read -74.9
  dBc against -80.0 on the transistor VCO; with h fitted to the kicks (about half the ideal
  tank's) and the tank's R_p || C_t a side, -75.9 against -73.0 on the extracted detector.

## CI

- **The second clean-clone CI run failed lock at fast:** the fast corner's 600 ns lock run went
  over bench loop's own 40-minute limit on one ngspice run (the first CI run's whole fast bench
  took 40.7 minutes of CPU, with eight runs side by side). Fix: 80 minutes a run and 90 for the
  bench; the cause, a loop bench over the 30-minute rule, stays open (signoff/pending: loop_cpu).
- **CI took 46.2 minutes on eight cores against 40:** every bench ran its ngspice runs one after
  another, so the model-row fault's reruns of bench blocks (two corners at a time) took 1341 s
  and the slowest corner's bench loop set the rows' 1395 s. Fix: the runs that do not wait for
  each other side by side, three ngspice runs at most (a part's three temperatures; bench loop's
  free runs and its model runs beside the settling run; bench check's two check runs; the ramp in
  three Icarus runs), and benches blocks and check at a lower priority than bench loop. The
  clean-clone run then took 1962 s (rows 1266 s, faults 637 s). Its CPU, about 181 core-minutes,
  is unchanged work and stays over the aim (ci_core_minutes).
- **The clean-clone run of 0a990d8 failed after 62 minutes:** (1) bench loop's model comparison
  measures every part of bench blocks but the VCO's beside its settling run, and the new noise
  part, which needs the VCO part's bands, stopped it at every corner after the settling run had
  passed. Fix: the comparison leaves the noise part out (the model it compares is noiseless);
  bench loop rerun by hand at tt. (2) bench blocks, 22 core-minutes a corner with the noise part
  on the extraction and niced below bench loop, was still in its noise part after its 30-minute
  limit beside twelve other benches, so every model row and the model-row fault failed. Fix for
  now: the benches' limits raised (blocks and loop 90 minutes, check and spur 60); the CPU itself
  stays listed (ci_core_minutes).

## The window on the varactors' steep part

- **Row bandwidth_low, attempt 4 (the window on the varactors' steep part, met):** K_vco measured
  in 10 mV steps in the band nearest 4 GHz at every corner and -40 / 27 / 125 C (point runs of
  the VCO on its loads and bias, scratch decks, not kept) peaks at 158 to 166 MHz/V everywhere,
  and stays within 0.8 of its peak over about 0.33..0.78 V at tt, 27 C; that stretch moves about
  -0.9 mV/C and with the pMOS threshold over process (slow +40 mV, fast -60 mV against tt). A
  what-if of the model on each corner's measured set, its VCO table reshaped by those sweeps and
  the window put at V_hi where K_vco falls to 0.85 of its peak and V_lo 0.34 V below, gave
  2.95..4.38 / 2.66..4.21 / 3.24..5.22 MHz at tt / slow / fast and at least 57.9 deg. The design
  built on it: win_comp's thresholds from a pMOS V_SG reference (port vref), the filter's taps
  from vref, the VCO table at 25 mV steps, the model's rows over every lock point in the window
  at every fine code. bench blocks by hand: 2.92..4.32 / 2.64..4.09 / 3.29..5.02 MHz, at least
  59.6 / 58.0 / 59.1 deg. Rows met; the plan's design band 2.9..5.2 MHz is left at slow, and a
  2-bit pump-gain code set from K_vco by counts would take out the f^3 share of the spread
  (about 1.16 between 3.9 and 4.1 GHz) but not K_pd x R's 1.37 between slow and fast, so the
  code alone may still leave slow near 2.9 MHz (listed, sspd_gain_code).
- **Open, the design band 2.9..5.2 MHz, attempt 5 (the plan's 2-bit pump-gain code, by
  what-if before building it):** scripts/gain_code.py on the three corners' parameter sets of
  bench blocks (by hand, `python3 bench/blocks.py --corner C --out build/runs/...`, the landed
  design) reads the two counts' difference between the filter's low and high taps in every band
  in use (8192 clk_log cycles, 0.49 MHz a count) and judges every lock point with every code its
  band can get at -40, 27 or 125 C. The counts are 67..97 at tt, 78..105 at slow and 58..89 at
  fast: they carry the taps' spacing (0.35 vref, and vref follows the pMOS threshold: 0.73 /
  0.82 / 0.64 V at tt / slow / fast, 27 C) and the temperature (vref falls about 1 mV/C) more than
  K_vco, which peaks at 158..166 MHz/V at every corner. What separates slow from fast is K_pd x R
  (0.0133 against 0.0162 at 27 C), which no count of the VCO sees. The best code that lowers the
  gain as the count rises (the plan's compensation; a search over step ratio 1.03..1.12, width
  2..8 counts and each class's thresholds, then the exact model): 3.11..4.61 / 2.81..4.29 /
  3.49..5.36 MHz at tt / slow / fast. The best that raises it (reading process through vref's
  spacing): 2.98..4.95 / 2.78..5.24 / 3.35..5.13 MHz. Neither holds 2.9..5.2 at every corner,
  so the code is not built; the cause is the detector's process spread. **Met** once that spread
  was mended (F1, attempt 3, in the detector's section: the steering's own buffer and the
  cascoded sink): 3.00..4.47 / 2.96..4.62 / 3.23..5.07 MHz with no code.
- **The classes' start codes 11 / 7 / 4 left the hot class short at fast:** the drift relative to
  the window is nearly all on heating (the tank's own coefficient steepens above 27 C: about
  0 MHz between -40 and 27 C, 17 / 12 / 25 MHz between 27 and 125 C at tt / slow / fast), and
  the room that a start code leaves both ways is the window (about 50 MHz) plus the bank (15
  units of about 1 MHz) less one band step of residual (28 MHz). A code chosen from the
  residual's count cannot help: it moves room between vtune and the bank, never adds it. Fix:
  start codes 14 / 14 / 6 (cold / mid / hot), centred on each class's heating and cooling
  needs at tt and fast; ramp runs by hand at the three corners end with fine_exhausted low and
  at least 2.5 MHz of room. At fast the hot class's worst case (a die that reads hot at 63 C
  with the largest residual, then cools to -40 C) still stacks to about 71 MHz against 66 MHz
  of room by arithmetic on the sweeps; the ramp runs from the class edges show what the
  residuals in use leave.
- **drift_to_code_0 and drift_to_code_15 pass on the new window** (bench logic on the new
  model/params_tt.json): the steep window's K_vco keeps the loop with the bank at the cases'
  rate; they leave the list of misses.
- **The blocks bench's ngspice runs stopped on the detector deck** (every corner): the deck's
  loop_filter instance lacked the new port vref. Fix: the port tied in bench/blocks_sspd.sp.
- **The old point runs of the VCO read 0.064 to 0.070 % high:** 1.45 ns runs were not yet settled
  (40 ns static runs agree with the new sweep within 49 ppm). The sweep's section-B varactor gates
  are AC-coupled (10 kohm, about 11 ns) and lag any affordable ramp by 20 to 60 mV; the fit takes
  their measured offset with a slope from one up-and-down pair a temperature.
- **The window's top over-tracks process:** win_comp's V_hi is about 2.1 V_SG, so it moves about
  1.6 times as far with process as the varactors' steep part: at fast the window ends 47 to 74
  mV below its K_vco target (0.29 V wide). Open (window_process).
- **G7, the vtune ripple moves the VCO:** bench vco at tt shows 35.7 mV p-p of 8 GHz ripple on
  vtune through the filter's own impedance and +424 ppm of frequency against vtune held by
  1 nF (amplitude +1.5 mV). The loop takes it out as a static offset of about 10 mV; the
  model's table left it out. Mended by G12: the table is measured with vtune on the filter (the
  ripple itself stays; isolating the varactors' control would cost margin).
- **The detector part could not be cut:** K_pd moves by about 1 % with the time-step grid
  alone (1.751 / 1.746 / 1.732 / 1.765 uA/rad at 6 / 9 / 12 / 16 ps largest steps), and 25 ps
  steps move it by -8.5 % (gear 0) and -13.6 % (gear 1); the holds and slides are at their
  least. The detector part is unchanged (blocks_cpu stays open); the helper part's largest
  steps rose to 20..30 ps and its pumps run alone for 6 pulses (50..70 s from 84..101 s, every
  figure within 8 ps and 1.6 %).

## Bench check and the deck's convergence

- **G9, the whole deck aborted with 'timestep too small' at the PFD's reset node:** bench
  check's late run at slow with a 4.5 ps largest step stopped at 21.21 ns (node
  xhaglo.xpfd.rstb) between two resets, rstb 15 uV above vdd while nd1 and rs_x crept through
  0 V; the step fell to about 1e-20 s and the iterates on rstb ran to tens of volts. Cause:
  rstb is loaded only by twelve RESET_B gates, with no linear capacitance. Fix: estimated wire
  loads on the PFD's nets (rstb 3 fF; nd1, nr and ref_dl 1 fF). The same run aborts at 17.71
  ns without them and passes with them; over largest steps of 3 to 6 ps, 1 run in 13 aborted
  without the loads and none in 11 with them. With the loads, at slow with a 4 ps largest step:
  bench check 0 misses, the correction's sign right, 26.24 mW; bench loop's settling run p-p
  0.208 ps, start 68.42 ps, model error 7.78 %. The loads lengthen t_reset at tt from 408 to
  445 ps. The slow supply ramp that aborted at 414 ns, rerun on the loaded PFD: bench check's
  late-run deck at slow (python3 bench/check.py --corner slow, the committed tree) with the
  stimulus's Vdd ramped 1.14 -> 1.26 V from 10 to 410 ns, 500 ns at a 4 ps largest step (a
  scratch deck, not kept): no abort (2213 s of CPU); every one of its 123 reference cycles holds
  16 VCO cycles, the tank's rising zero crossing moves from 156.4 to 159.2 ps after refin and
  vtune from 0.522 to 0.526 V.

## The sign-off run's cost

- **The sign-off run needed about 350 core-minutes (G10):** measured on a clean clone of eaf9cb7,
  bench blocks 27 core-minutes a corner, loop 22, check 15, spur 15, and the model-row fault's
  three reruns of bench blocks about 83. On a 2-core machine that is about three hours against
  CI's 120 minutes. Cause: the fault reran the longest bench at every corner; the check runs'
  bench repeated bench loop's band and lock-voltage runs; bench spur ran a diagnostic run (the
  oscillator's control held) beside its lock run. Fixes, each method kept, each checked at tt
  against the run before it (`python3 bench/X.py --corner tt`, on this machine with the other
  benches beside it, so the CPU figures carry a few per cent of load):
  - the model-row fault moves to bench gain (bench/gain.py), the loop's gain at the corner's
    temperature: the filter, the detector about its lock phase, the helper and the window as
    bench blocks measures them, and K_vco at five points over the window in the band nearest
    4 GHz; the model's linear loop gives row gain_margin (at tt; rows bandwidth_* and
    phase_margin hold every corner in bench blocks). 185 to 192 s of CPU; 58.5 deg, and 45.5
    deg with the fault's patch, which it catches;
  - the check runs go beside bench loop's settling run, from its band and lock voltage: every
    figure of both benches identical to the separate runs (settled p-p 0.0836 ps, start 71.33
    ps, model error 7.426 %, power 27.156 mW; check start 2.350 ps, end 5.053 ps, C1 -0.2255 mV,
    vtune -2.057 mV, 0 misses, sign right); bench check's own free runs (163 s) go;
  - bench spur's held run (spur_kick_dbc, the kickback path alone) runs by hand only (`--held`),
    and its lock run is 28 reference cycles in place of 40: spur_dbc -76.00 against -75.90 dBc,
    vtune's ripple 1.178 mV alike; 615 s against 900.
- **Cuts tried and not taken (G14):** 12 ISF kicks in bench spur's fit in place of 24: the kicks'
  Fourier fit needs 13, it failed and the ideal tank's h stood in (spur_dbc -71.6 dBc, the lock
  voltage 6 mV off); the settling run at 450 or 500 ns with the gear for 150 to 300 ns: the model
  from the tt run's start leaves 0.12 to 1.39 ps p-p in the last 16 cycles against 0.09, and the
  slow corner, 0.37 ps at 600 ns, has less room; the noise part's free-running cycles shortened:
  their bias points would be read before the tank's 10 ns gate filters settle, unlike the kicked
  cycle; KLU for the whole deck: 7 % faster and a singular-matrix warning on a PFD flip-flop's
  clock node; /4 stand-ins in the settling run: 10 % of its CPU over 80 ns, not built; a VCO sweep
  at 0.3 V/ns: K_vco moved up to 7 %.
- **CPU by bench and part at tt, before and after** (s of one core, by hand):

  | Bench, part | before | after |
  |---|---|---|
  | blocks: VCO / start / detector / filter / helper / window / noise | 420 / - / 386 / 6 / 70 / 61 / 413 | see the README |
  | blocks: model rows, ramp and wake (Icarus), noise estimates | about 220 | about 220 |
  | loop: settling run / model's parts / free and alignment runs / fitted alignment | 889 / 181 / 271 / 38 | 950 / 193 / 263 / 38 |
  | check: free runs / alignment / check runs | 163 / 153 / 531 | in bench loop: - / 165 / 561 |
  | spur: fit (ISF kicks, transistor and VA points) / alignment and lock runs | 423 / 478 | 401 / 213 |
  | gain (tt alone) | - | 185 to 192 |
  | the model-row fault | bench blocks at three corners, about 4900 | bench gain at tt, about 190 |

  Bench blocks' VCO part costs about 20 % more a leg with the loop filter on vtune (G12).
- **Bench driver ran 15.5 ns a sample, two thirds of it settling:** 139 s of one core at tt for
  the sixteen samples, and the same again in the termination fault's reruns. The interstage
  high-pass's tail moves the duty by about 0.1 % (of 50 %) from 6 to 10 ns, and ten cycles read
  as twenty within 0.01 %. Fix: ten cycles after 6 ns, 9 ns a run: 80 s at tt, the duty's range
  49.68..50.25 % against 49.74..50.31 %, the planted termination fault still 55.99..56.69 %
  (`signoff sim signoff/haglo.toml driver --corner tt`, by hand). About 10 core-minutes of the
  whole run, rows and fault together.
- **The total stays over 150 core-minutes:** the clean-clone run's figures are in the README;
  the rest lies in work each bench needs (bench blocks' three temperatures, the settling run of
  600 ns, the two check runs of ten reference cycles on the whole deck). Listed:
  ci_core_minutes.

## The VCO's table through the filter

- **The model's VCO table left out the tank's second harmonic on vtune (G12):** bench blocks
  swept the VCO with vtune held by 1 kohm onto 34 pF, stiff at 8 GHz, while in the loop the
  filter's C2 lets 35 mV p-p of the tank's second harmonic onto the varactors' wells. At band
  14, 0.6 V, 27 C, tt the VCO runs +356 ppm higher on the filter than held (point bench, 40 ns,
  read over 30..40 ns; +389 ppm against 1 nF). Fix: the sweeps run with the real loop_filter on
  vtune (iso, preset and gear low, the sampler's pump output on its input), the sweep's source
  through 250 ohm onto vtune. The table moves +352 ppm (1.41 MHz, 8.6 mV of vtune at the lock
  point) at band 14, 0.6 V, 27 C, +77 to +440 ppm over the bands in use; an RC on the
  varactors' control is not built (it would cost margin and not lower the shift).
- **The sweep's down legs clamped at 125 C with the filter on vtune:** "a leg spans vtune 0.264
  .. 1.062 V". Cause: the 5 ns ramp outruns R C1 (265 ns), so C1 stays near the leg's start,
  and the gear switch's pMOS (well on vtune, diffusions on C1's side) forward-biases about
  0.7 V below them and clamps vtune onto C1. Fix: a second bench source moves C1 with vtune
  (50 ohm, leading the ramp), as the loop moves it slowly in lock; C1 tracks within 17 mV.
- **The first knot's margin:** a leg's first counted crossing can come half a cycle after the
  hold (24 to 29 mV of ramp) and start above the first knot; with the source's lead sized for
  2.6 pF vtune led by 1.9 mV and the leg failed its span. Fix: the lead sized for 2.2 pF (vtune
  lags as before), and a leg may start up to 5 mV above the first knot (below the table's
  first point).
- **The drift room fell with the shift:** the lock points sit 8.6 mV higher in vtune, toward
  the window's top, and the classes' start codes were set on the held table: least room 2.08 /
  2.42 MHz at 3.9 / 4.1 GHz at tt against 2.64 / 3.07 before (bench blocks, by hand). No run
  exhausts the bank; the start codes are not changed.

## Relock after slips

- **LOCKED held LOST after slips past the dead zone (G15):** a 1.5 MHz reference step (13 slips)
  ended LOST; 100 us later the helper still set `act` at every look and the detector held a
  static offset of -40.8 ps (bench logic around the model, tt). After a 1 MHz step the helper
  slipped the loop back inside its dead zone, but the logic stayed LOST until a restart. Cause:
  LOCKED took any repeated `act` for a loss of lock. Fix: a repeated `act` with the count within
  2 starts a relock, counted in RELOCKS.
- **A relock that re-phased at once ended LOST:** at a 1 MHz step the repeated `act` comes 0.86
  us after the step, while the helper is still pulling the VCO (4.007 against 4.016 GHz); the
  detector alone cannot pull 9 MHz, so every watch saw `act` within about 0.8 us and four tries
  ran out in 3.8 us. Cause: a count within 2 (31 MHz at the VCO) cannot tell that the frequency
  still moves. Fix: the relock passes through ACQUIRE first (the helper's pull until a count is
  on target); LOCKED again 23.5 us after the 1 MHz step.
- **Bench logic's ratio check flagged LOCKED at 15.93 after a step (the bench, not the logic):**
  the check allowed 0.2 % off 16x while LOCKED, and the step moves the ratio before any count
  can. Fix: the case allows 0.2 % plus twice the step's share, as an absolute value.

## The VCO's tail after a wake, and its flicker

- **The tail took about 2 us to reach its current after a wake (G11):** `en` pulled the tail's
  gate filter to vdd, and the tail's own gate (about 38 pF) put the filter's pole at 323 kHz, not
  the 12 MHz of its comment: 15 uA when the pump connects at 64 ns, 5.4 of 7.0 mA at 1 us (tt).
  Fix: the gate stays at its bias through standby and a drain switch stops the current; the
  model's wake takes the measured start.
- **The held gate stepped 140 mV at wake with a drain switch alone:** 11.9 mA against 7.0 at
  5 ns, 10.7 mA at 190 ns (tt). Cause: in standby the tail sits in triode with its whole
  channel charge; in saturation it holds two thirds, and the gate's held charge drops by about
  half its overdrive. Fix: a keeper of a third of the tail's gate area whose channel forms as
  the tail leaves triode, 710 um against the tail's drain overlap; the gate within 0.4 mV at tt.
- **A larger diode current alone was too slow:** ratio 14 (500 uA), the filter bypassed, still
  gave 7.5 mA at 64 ns, 6 % high: the gate's C/g_m is about 30 ns. Not taken.
- **A pMOS drain switch took 180 mV of the tail's headroom at slow:** its source is the tail's
  drain at 0.69 V, so it gets 0.69 V of gate drive. Fix: an nMOS switch, 1000 um: 20 mV at tt,
  43 mV at slow (86 mV at slow, -40 C).
- **150 kohm moved the gate 0.8 to 3.1 mV between standby and running (11.5 mV of mirror offset
  at 125 C):** the gates' tunnelling current (40 to 80 nA) across R differs between triode and
  saturation. Fix: 75 kohm and 30 pF of cmim; still 2.6 mV at fast, 125 C (listed,
  vco_gate_leak).
- **The start's frequency swung 1.8 MHz from window to window at a 10 ps largest step:** the
  natural step (7 to 10 ps) varied, and the trapezoid rule's frequency error (about 0.4 %) with
  it. Fix: the start run at a fixed 5 ps step, so that the error is common and cancels in df.
- **The start run was longer than it needs:** 250 ns a temperature, 660 s of CPU a corner; the
  frequency is within 10 kHz of its settled value 150 ns after en (4 kHz at tt, 27 C). Fix:
  160 ns after en, the settled value over its last 20 ns.
- **L(1 MHz) against -115 dBc/Hz (G13), three attempts** (the worst temperature, tt / slow /
  fast, bench blocks' noise part, estimates): 1. the landed network (pole 323 kHz): -108.6 at
  tt, 27 C, -112.3 slow, -104.9 fast; 2. 150 kohm into the gates (about 20 kHz): stopped by the
  gate's tunnelling offset above, no noise figure; 3. 75 kohm and 30 pF (26 / 19 / 30 kHz):
  -115.3 / -116.4 / -114.1. The bias current's flicker is now -131 / -135 / -127 dBc/Hz, 13 to
  20 dB under the white noise; fast, 125 C misses by 0.9 dB on the pair's white noise (-116.2)
  and the coil's (-120.1), which the tail's gate network cannot lower (listed, vco_pn_budget).
- **The pushing run read 4.5 dB above the ISF's dc:** -10.5 MHz/mA against -6.2 at tt, 27 C. The
  static run also carries the amplitude (+34 mV/mA a side) and the tail node's level
  (+26 mV/mA) through the tank's non-linear capacitance, which kicks at held bias points leave
  out, so the estimate reads the tail-borne flicker 4.5 dB low; corrected for it L(1 MHz) moves
  by at most 0.4 dB (-115.1 / -116.3 / -113.7). The noise part is not changed.

## The geared margin at slow

- **The geared phase margin fell to 38.1 deg at slow against the plan's 40** (the model's rows on
  the clean-clone sign-off run of commit 3ec3729: 48.6 / 38.1 / 51.4 deg at tt / slow / fast, at
  -40 C in band 10 at slow, where K_vco and K_pd are highest). Cause: the gear's switch across
  R (16 um a side) gave about 1.15 kohm at ss, 1.14 V, -40 C, where neither half sees much
  drive at vtune 0.65 V, so R in gear was R/2.77 there (R/3.1 to R/3.2 elsewhere), and the
  geared loop sat far above the margin's optimum with the pulse's delay on top. Fix: the switch
  at 32 um (about 0.6 kohm there) and R_g 3.14 kohm in place of 3.7: R/3.3 to R/3.6 over the
  corners. On the filter part of bench blocks with each corner's other figures from that run
  (by hand, model/rows.py and bench/logic_runs.py): geared margin 50.4 / 43.4 / 51.1 deg,
  ungeared rows within 0.1 deg and 0.01 MHz, wake error 1.98 / 4.38 / 3.30 ps (2.02 / 4.53 /
  3.30 before), ramp error unchanged; the filter's standby leakage at 125 C moves 0 to -27 pA.

## The logic's flow

- **The SDC left the asynchronous inputs unconstrained:** the first flow run's check_setup
  listed three unconstrained endpoints (the first flops of lo's, hi's and act's synchronisers),
  four inputs with no delay (lo, hi, act, rst_n) and one output (log_rstn), whose paths were in
  no slack. Cause: a set_max_delay from a port with no input delay leaves the path unclocked,
  and check_setup counts its endpoint as unconstrained. Fix: a nominal clk_log delay of 0 on
  those inputs and on log_rstn, with set_max_delay 3 ns -ignore_clock_latency and
  set_false_path -hold over them; check_setup is clean, and flow/run.py stops on any
  check_setup warning.
- **OpenROAD crashed reading a path's points:** get_property on a path end's points from
  find_timing_paths stops OpenROAD 26Q2 with a segmentation fault. Fix: flow/report.tcl reads the
  path end's data_arrival_time instead.

## Standby

- **vtune's node leaks past the plan's 0.5 nA at 125 C** (bench standby's droop part, by hand;
  the whole IP in standby, vtune held): at the lock voltage 0.26 / 0.01 / 1.26 nA at tt / slow /
  fast, 3.9 / 0.16 / 21.2 mV (0.60 / 0.03 / 3.06 MHz) in 500 us against 8 mV and 1.2 MHz; at
  0.95 V 1.80 / 0.55 / 5.82 nA. Cause: a device-by-device split of the node's operating point
  (the whole IP in standby at 125 C, by hand) puts most of it in the VCO's varactors, gate
  current: their gates sit on the tank at 0 V and their wells on vtune, so they see -vtune
  (0.3 to 5.7 nA at fast, growing with vtune); then the preset tap's nMOS switch below its 0.5 V
  tap (-1.2 nA at fast, 0.25 V); the open iso switch carries at most 0.12 nA. Tried, not taken:
  a follower of about 8 uA that holds the pump node at vtune in standby kept the pump node
  within 2 to 23 mV of vtune and moved the node's leakage by under 3 % (the iso switch's share
  only). Bench blocks' filter part read the leakage on the filter alone at 0.6 V (0.13 to 0.20
  nA), which the model's wake then used. Fix, in part: the filter part now reads it with the
  VCO in standby on vtune at 0.25, 0.6 and 0.95 V, and the model's standby holds vtune under
  that table; the wake row then reads 1.97 / 4.38 / 3.30 ps (4.38 at slow with the table against
  4.38 without it; the droop at fast is 21 mV). Open: the varactors' gate current in standby
  (listed, standby_droop); a hold of vtune that supplies it, or varactors whose gates see less
  field, would be the fix.
- **The wake on transistors read 4.74 ps at 1 us against the model's 0.60** (bench standby's wake
  part at tt, by hand: slept at 125 C, woken at 115 C, 2.45 MHz off, the model's worst restart
  phase). Cause: not a slow settling; the run is flat at -4.73 ps (0.045 ps p-p) from 0.8 to
  1 us, the closed loop's own lock point, 4.7 ps from the alignment run's zero crossing of the
  held voltage, against which the error was read. Fix: the bench also prints the run's own lock
  point (wake_tr_settled_ps) and its flatness; against it the transistors' error at 1 us is
  0.01 ps. The 4.7 ps between the alignment's lock phase and the closed loop's is not traced.

## The logic in bench loop's settling run

- **The logic could not give the settling run its gear:** haglo_ctrl raises gear only in WAKE,
  after a standby taken in LOCKED, and the shortest path from reset to LOCKED (acquisition, the
  band set by override) holds gear low. Without the gear the model at tt (model/params_tt.json,
  by hand) leaves 0.74 ps p-p in the last 16 cycles at 600 ns from 73 ps (1.03 from 90 ps),
  against 0.04 with it; it would need about 1 us. Fix: the gear and the /8's release stay the
  stimulus's timed sources; the logic drives fll_en and act_clr and raises its lock flag (listed,
  loop_logic_wake).
- **A count window of 4 put the lock flag after the run's end:** the check's two counts with
  their synchronisers take about 2 x (window + 7.5) clk_log cycles after the 9-edge re-phase; in
  Icarus on ideal clocks LOCKED fell at about 633 ns with 4 and 585 ns with 3. Fix: the bench
  wrapper's window of 2 clk_log cycles; LOCKED at 552.5 to 552.8 ns at tt, slow and fast.
- **The settled p-p rose from 0.095 to 0.274 ps at tt (0.41 at slow):** LOCKED turns the FLL's
  current on at 553 ns, inside the 16 cycles that the row reads, and the pump's enable edge moves
  the phase by about 0.18 ps (the run against the same deck without the logic, edge by edge).
  That is the product's own behaviour in LOCKED; the row's limit is 1 ps. Kept.

## The logic's clock gate

- **The logic ran on clk_log through standby:** about 1.0 mW at typical (report_power on the
  routed logic, clk_log at 62.5 MHz, clk_cnt stopped, inputs idle), with the analog IP's
  standby draw near 1 mW beside it, against the plan's 1.5 mW for both. Fix: a clock gate
  (rtl/haglo_clkgate.sv) stops 136 of the logic's flip-flops once STANDBY has parked: 0.321 mW.
- **A reset on the gate's latch put rst_n into the clock path:** the platform maps only latches
  with no reset, so yosys built the cleared latch from a plain one whose enable was
  NAND(clk_log, rst_log_n); the reset synchroniser's output then gated the latch's clock and
  changed while clk_log was high, which fails a clock-gating hold check. Fix: the latch has no
  reset, like the kit's integrated gate; its enable comes from reset registers.
- **The first standby figure, 1.23 mW, was above the ungated logic's 1.01 mW:** report_power in
  OpenROAD 26Q2 does not read set_case_analysis, so the latched enable kept its activity and the
  gated tree kept clk_log's; the second clock tree, of the default 16x sink buffers, also added
  27 buffers. Fix: flow/report.tcl also sets the latch output's activity to 0, and stops unless
  the AND's output then shows none; the trees are built of 2x and 4x buffers (CTS_BUF_LIST):
  0.321 mW in standby, 1.38 mW running, the six flow rows met.

## The top level's wires

- **The settling run stopped at 28 ns with wires on the fitted stand-ins' nets:** with estimated
  wires of 12 to 15 fF on bufp/bufn, clk2g and fdiv in netlist/haglo.sp, bench loop's settling
  run at tt and slow stopped on "timestep too small" (1.25e-23 s, vdd's branch) at 28 ns after
  765 s of CPU in the clean-clone run; the fast corner crawled. Cause: those nets are driven by
  the fitted behavioural stand-ins there, whose sharp outputs into a bare capacitance make the
  step control collapse. Runs of 40 ns by hand on that deck: with no top-level wire 92 s, with
  every wire but those four 96 s, with all of them still crawling at 160 s. Fix: the four wires
  leave haglo.sp (listed, top_wires_fitted); the others (the sampler's drive, refd, vtune, vref,
  vptat, the controls, the bias lines) stay. Moving them into the driving blocks' netlists, which
  the stand-ins replace whole, would put them back in every transistor run.
