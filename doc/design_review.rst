HAGLO design review
===================

The review of the plan (the specification's section "The check (CI)", paragraph Design review)
found the cases below; the plan (architecture, all sections) carries each fix. R1 to R10 are the
first review's findings; S1 to S5 the cases of a second reading of the plan, each checked here
with the shortest simulation that shows it where its part exists; F1 to F11 the findings of the
review of the first cut; G1 to G9 the findings of the review of the corners' run; L1 to L10 the
findings of a reading of the detector's layout plan and of the spur and noise methods, made before
the layout was drawn; G10 to G15 the findings of the review of the drawn detector's run; G16 to
G20 the findings of the review of the standby, flow and logic-in-the-loop work. Each row names the test or run
that covers it, or says plainly that none runs yet and which part will run it.

Severity: *breaks* (a locked row or a requirement fails), *margin* (a row's margin is cut),
*plan* (an error in the plan's figures), *hazard* (no row fails, but the design or the run that
lands it is exposed).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - Crossover taken for bandwidth: a 3.9 MHz crossover puts the closed loop's -3 dB at
       6.3 MHz, 9.2 MHz at +45% gain.
     - breaks row 2
     - -3 dB bandwidth 3.9 MHz = crossover about 2.5 MHz, zero 0.6 MHz, C2 pole 10 MHz; the
       first cut's filter is sized from the measured K_vco and K_pd with model/size_filter.py
       (model/linear.py, tested on loops with known answers in tests/test_linear.py).
     - Rows bandwidth_low, bandwidth_high, phase_margin: bench blocks at tt, slow and fast
       (model/rows.py on the measured figures prints the -3 dB bandwidth and the margin, worst
       over the bands in use and -40, 27 and 125 C); tests/test_model_rows.py checks the rows
       against model/linear.py on loops with known answers.
   * - R2
     - Drift room smaller than the drift: 66 MHz over 165 C against 59.5 MHz of room from a
       band chosen at -40 C.
     - breaks row 3
     - Tank coefficient <= 0.3 MHz/C; a PTAT tap (bias port vptat) classes the temperature
       during band search through win_comp (tsel), which picks the preset tap (psel) and the
       fine start code.
     - bench blocks prints the tank coefficient and the band tables at each class's fine code;
       bench vco at the crossings gives 0.17 to 0.25 MHz/C (doc/crossings.md). Rows ramp_slips
       and ramp_error: bench/logic_runs.py runs the ramp both ways from both residuals, from the
       classes' edges and from a lock point on V_lo, with the logic around the model, on each
       corner's measured figures in CI (doc/datasheet.md, Characteristics).
   * - R3
     - Wake offset understated and gear x2 too weak: 72% of restart phases still slip at 1 us
       at the 2.5 MHz corner.
     - breaks row 4
     - Budget 4.2 MHz (5.2 MHz also run); gear x3 to x4 (sspd's gear leg) for 0.5 us.
     - Row wake_error: bench/logic_runs.py (6 x 32 restart phases, both offset signs, the
       gear as the logic drives it) on each corner's measured figures in CI. The geared margin
       is printed by model/rows.py (blocks.pm_geared_min_deg, doc/datasheet.md, Other figures).
   * - R4
     - Lock declared while slipping: the count moves 0.64 counts for a 10 MHz slip.
     - breaks a requirement
     - fll_pump's en gates only its current; act reports while the FLL is off; lock needs no
       act for 4096 reference cycles after the re-phase.
     - fll_pump's bench shows act set with en = 0. bench logic's cases slip_2mhz (never
       LOCKED) and wake_large_offset (LOCKED only after the slips stop) pass on
       model/params_tt.json; bench logic is gated in CI (row logic_failures).
   * - R5
     - Dead-zone margin after a cold start: the error can rest 50 ps from the dead zone's edge
       and divider skew drift then fires the FLL every cycle.
     - breaks row 3
     - Re-phase the /8 after every acquisition; the budget t_reset + T_vco/2 + re-phase
       uncertainty + skew drift <= 0.7 DZ at every corner.
     - DZ from bench blocks: 1.90 ns at tt (2.32 to 2.48 slow, 1.52 to 1.54 fast), an RC timer
       now; the budget with measured t_reset and skew drift holds at the three corners and at
       every crossing but ss transistors with bcs passives (-33 ps, listed). bench loop: no FLL
       pump pulse in the settled window nor in the whole run at tt, slow and fast. The skew
       drift over temperature is not in the model's ramp: the budget above holds it at each
       corner's -40 and 125 C instead.
   * - R6
     - A reference outside the range locks with no flag: the count sees only f_vco/f_ref.
     - breaks a requirement
     - BAND_FAIL also when the chosen code lies outside a code window in registers; the residual
       is stated by analysis.
     - bench logic's cases ref_200mhz, ref_238mhz, ref_262mhz, ref_300mhz (BAND_FAIL),
       harmonic_15x and harmonic_17x (never LOCKED) pass on the stand-in set and on tt's
       measured figures; the residual is listed in signoff/pending.
   * - R7
     - Fine-step phase error twice the plan's: 16 to 18 ps of the 20 ps row.
     - margin of row 3
     - The unit's capacitance ramps over >= 1 us (control RC), steps >= 5 tau apart, unit
       <= 1.2 MHz at 4.1 GHz.
     - bench vco: the unit's capacitance ramps 10..90 % in 1.92 us at tt, 1.35 us at fast
       (control tau 1.65 us), unit <= 1.14 MHz at 4.1 GHz; bench blocks takes the ramp as C(t)
       of one unit (1.88 us at tt), which a switch run less a no-switch run confirms (1.81 us).
       Row ramp_error runs in CI at every corner.
   * - R8
     - Lock run too short at the lowest-gain corner, CI over its aim.
     - breaks row lock, CI time
     - Run length from the loop's settling (>= 0.75 us), one ngspice a corner, corners side by
       side.
     - bench loop prints run_ns, cpu_s and wall_s: a 600 ns lock run with the gear for 300 ns
       (the model on each corner's figures puts the last 16 cycles within 0.37 ps by then); 2150
       / 2042 / 2443 s of CPU at tt / slow / fast for the whole bench, over the 30-minute rule
       (listed: loop_cpu). Rows lock_typical and lock met at every corner.
   * - R9
     - Duty budget off by 2: an offset moves both crossings.
     - margin of row 7
     - Offset sigma <= 2.5 mV at the crossing, sized into the pre-driver and the output pair
       (netlist/lane_driver.sp), with an AC-coupled interstage that blocks the pre-driver's and
       vco_buf's offsets.
     - Row duty, 16 mismatch samples at each of tt, slow and fast (bench driver).
   * - R10
     - Standby power and clock: 1.7 mW against 1 mW, and the logic's clock left out.
     - plan
     - Standby keeps bias, ref_buf, the clk_log /4 and the clock-gated logic; budget 1.5 mW.
     - Not run yet: the standby bench is pending (listed).
   * - S1
     - act is a pulse of a few ns and the logic samples it at refd/4: a slipping loop is never
       seen, so LOCKED is set on it.
     - breaks a requirement
     - fll_pump latches act until the logic clears it through a new port, act_clr
       (netlist/fll_pump.sp, netlist/haglo.sp).
     - bench/fll_pump.sp shows the latch set by a pulse beyond DZ and cleared by act_clr; bench
       blocks measures act's shortest setting width (2.0 to 3.0 ns) for the model, and bench
       logic's slip_2mhz case uses it on tt's measured figures (model/params_tt.json): 213
       slips, never LOCKED; rows logic_failures and logic_cases in the sign-off run.
   * - S2
     - The /8 is released by a late logic signal, about 0.8 ns after refd, plus ripple delay:
       the dead-zone budget fails.
     - breaks row 3, lock
     - Retime div_rstn with a refd flop beside the /8 and match the fixed delay in the PFD's
       refd path.
     - Built: a kit flip-flop (sg13g2_dfrbpq_1) clocked by refd beside the /8 retimes div_rstn
       and drives the /8's and the PFD's rstn (netlist/haglo.sp); two sg13g2_dlygate4sd3_1 and a
       buffer in the PFD's refd path (749 / 937 / 619 ps at tt / slow / fast) outlast the
       retimer (206 / 279 / 156 ps), so the PFD pairs the releasing refd edge with the first
       divided edge. bench pfd's release instances; bench blocks' helper part measures the
       retimer, the ref-path delay and the release (dividers.div8_rstn_s, pfd_ref_delay_s,
       div8_first_s) for the model; tests/test_model_release.py on slow's and fast's measured
       delays (no pulse reaches 0.7 DZ); bench logic's cold starts lock on tt's measured
       figures (rows logic_failures, logic_cases).
   * - S3
     - A cold start presets vtune near V_hi with code 15: a residual of one band step drives
       vtune above the supply, and the fine bank is already exhausted.
     - breaks row 3
     - The high tap sits below V_hi by one worst coarse step plus the cold class's drift; the
       low tap above V_lo by the hot class's drift.
     - bench/loop_filter.sp and bench blocks print the taps (0.40 / 0.60 / 0.68 V at tt);
       bench blocks runs the ramp (bench/logic_runs.py, the logic in Icarus around the model)
       from the least and the largest band residual at -40 and at 125 C, both ways: rows
       ramp_slips and ramp_error at tt, slow and fast.
   * - S4
     - vptat spans a ratio of 1.7 over temperature, so the vtune thresholds (ratio 3.8) class
       every start as mid.
     - breaks row 3
     - win_comp switches to thresholds inside vptat's span when tsel is high.
     - bench blocks measures vptat (0.443 / 0.599 / 0.871 V at tt) and the tsel thresholds
       (0.53 / 0.70 V) at each temperature; the model's comparators take them, bench logic's
       three cold starts are classed from them on tt's measured figures, and the ramp runs of
       bench blocks class each start from its own corner's figures.
   * - S5
     - Range rows measured with vtune anywhere in the window and code 7, while band search
       presets by class: an in-range reference ends in BAND_FAIL.
     - breaks row 1
     - Measure f_low and f_high at each temperature with its class's preset tap and fine code.
     - bench blocks at each temperature with its class's fine code (15 / 7 / 0): rows
       range_low, range_high, band_overlap.
   * - F1
     - Detector gain 1.22 / 2.45 / 2.97 uA/rad at slow / tt / fast (0.65 at ss, 1.14 V, -40 C):
       the loop runs 1.9..5.2 MHz over the corners.
     - breaks row bandwidth_low
     - g_m by a 7.0 kohm rppd degeneration that tracks the filter's R; the pump's on-time two
       clk2g cycles from the first after the sampling edge (three kit flip-flops in ref_buf,
       D = 4/16); the hold common mode from a diode stack; the steering switches on a buffer of
       their own, so that the window is pulse's width at 0.45 vdd at every corner; the sink
       path's nMOS mirror a self-biased cascode, so that the offset holds over temperature.
       K_pd x R spreads 1.35 (2.4 in K_pd alone, 1.43 before the buffer), slow / fast 0.91 at
       27 C; the plan's 2-bit gain code judged on the model (scripts/gain_code.py) and not built
       (three attempts and the what-if in doc/failures.md).
     - bench blocks (detector and filter parts) at tt, slow, fast and -40/27/125 C; rows
       bandwidth_low and bandwidth_high from the model at each corner: 3.00..4.47 /
       2.96..4.62 / 3.23..5.07 MHz, inside the plan's 2.9..5.2.
   * - F2
     - The pump's linear range is about 5 ps (0.3 uA of clip at 2.45 uA/rad); a wake at a
       random phase starts outside it.
     - breaks row wake_error
     - Degenerated pair with its tails always on, the current steered at the drains; in bench
       sspd at 27 C the clip is 1.10 to 1.14 of K_pd sin(2 pi 40 ps/T_vco) in gear 0 and 1.04 to
       1.11 in gear 1 at the three corners, 1.018 / 0.987 at ss, 1.14 V, -40 C (listed); offset
       at the lock phase within 1.2 ps at out = 0.6 V, +7.0 / -4.7 ps at the window's ends at
       worst (slow; listed).
     - bench/sspd.sp (one 32-cycle slide over a whole period in each gear, a phase step, out at
       0.25 and 0.95 V) at the three corners and at ss, 1.14 V, -40 C; bench blocks gives the
       model the characteristic.
   * - F3
     - The pump's 1 uA mirrors deliver 66..78 % of the charge after the pulse; a gear of
       current alone leaves 20..40 deg.
     - breaks row phase_margin
     - A 6 uA keep-alive holds the mirrors on; the gear switches the output devices (x9) and
       loop_filter's port gear puts 3.14 kohm and a transmission gate across R (R/3.3 to R/3.6
       over the corners, doc/failures.md: the geared margin at slow). 98.3 to
       99.4 % of the charge within 10 ns. The x9 legs reach out through drain switches that open
       before their source switches, so the gear's fall puts -0.9 to 5.0 fC into the filter
       (31 to 55 fC when the legs were switched at their sources alone).
     - bench/sspd.sp charge against time; bench blocks' response and the gear's release (a kick
       mode of bench/blocks_sspd.sp) into the model's filter map; row phase_margin and the
       geared margin that model/rows.py prints; row wake_error (bench blocks' wake runs).
   * - F4
     - The coil's series R has no temperature coefficient: Q stays 10 at 125 C.
     - margin (start-up at slow)
     - Series R with tc1 = 3.53e-3/K, the kit's aluminium figure (subckt Rparasitic of
       libs.tech/ngspice/models/resistors_mod.lib); Q 10 at 27 C, 7.4 at 125 C; a 480 um pair
       for start-up.
     - bench vco at slow: start-up gm R_p/2 = 3.35, amplitude 0.428 V a side, 8.0 mA.
   * - F5
     - Block benches fed ideal bias currents.
     - cuts every model row's truth
     - Every bench and part deck whose figures feed the model is biased by netlist/bias.sp.
     - bench blocks (its part decks); benches vco, vco_buf, sspd, ref_buf, cml_div2, cml2cmos,
       pfd, fll_pump, win_comp.
   * - F6
     - A plot's footer and a bench comment named folders of one machine.
     - a defect of the files
     - Runs named by command with project-relative paths; doc/tuning_curves.png regenerated.
     - Reading the files.
   * - F7
     - Netlists opened with long summaries of ports, budgets and benches.
     - a defect of the files
     - Each netlist opens with a title; ports and budgets are tables of doc/datasheet.md.
     - Reading the files.
   * - F8
     - The re-phase leaves the PFD holding UP.
     - breaks lock
     - pfd port rstn (div_rstn) clears both flip-flops while the /8 is held; the logic gives
       act_clr after the first paired edges and ignores act for two cycles.
     - bench pfd's release instances (held, then released on the retimed rstn); bench logic's
       case rephase_up_held (the divided edge 0.38 ns ahead of refd at the re-phase, LOCKED
       16.5 us later) on tt's measured figures, in the sign-off run.
   * - F9
     - CI time: the first loop bench spent about 8 min before its lock run; a blocks bench of
       192 band runs would take 24..46 min a corner.
     - CI over its aim
     - bench loop takes its band from runs at codes 8 and 24 (1/f^2 linear in the code) and its
       vtune from two or three runs in that band; bench blocks runs its band table from short
       runs started at their own operating points and the fine ramp as C(t) of one unit.
     - cpu_s of bench blocks: about 10 min a corner by hand, the VCO part's band table in two
       passes (every band at three vtune points, the inner points only in the bands in use),
       over the 8 of the plan (listed, blocks_cpu). bench loop in the specification's two-run
       form (a settling run with the VCO and dividers fitted at the corner, the oscillator in
       Verilog-A; two check runs of 17 cycles on transistors): its cpu_s a corner in the README.
   * - F10
     - No operating point for the whole PLL at ss, 1.14 V, -40 C.
     - breaks every loop run there
     - A 1 Tohm shunt on every node in every run (about 1 pA a node against the filter's
       0.5 nA).
     - Row cold_start of signoff/haglo.toml (bench/cold_start.sp at slow, -40 C): 3.934 GHz
       in the sign-off run (wcs passives), 4.034 GHz by hand with typical passives after 24 s of
       CPU; without the shunt every stepping fails.
   * - F11
     - The divider chain fails at ff, 1.14 V, 125 C; the FLL drives the VCO to 16.23 x.
     - breaks lock there
     - cml_div2's hold pairs twice the track pair; cml2cmos's tail 6:1.
     - Benches cml_div2 and cml2cmos at tt, slow, fast and the four crossings, 3.4 to 6.5 GHz
       in: divides everywhere, clk2g up to 2.75 GHz at ss, 1.14 V, -40 C. bench loop at that
       crossing: not run yet (listed with the crossings).
   * - G1
     - The loop gain follows K_vco across a 0.25..0.95 V window whose top follows vdd; the model's
       bandwidth ran 1.41..4.85 MHz, margin 46.9 deg at fast, wake error 8.98 ps at fast.
     - breaks three rows
     - The window is the varactors' steep part: win_comp's thresholds from a pMOS V_SG reference
       (port vref) that does not follow vdd and moves about -0.9 mV/C; the filter's preset taps
       from vref; bench blocks' VCO table at 25 mV steps from one vtune sweep a band; the model's
       rows over every lock point inside the window at every fine code.
     - the clean-clone sign-off run at tt / slow / fast: bandwidth 3.00..4.47 / 2.96..4.62 /
       3.23..5.07 MHz (2.92..4.32 / 2.64..4.09 / 3.29..5.02 before the detector's buffer and
       cascode), least margin 59.5 / 56.8 / 58.9 deg, wake error 2.70 / 3.33 / 3.86 ps; bench
       win_comp prints the thresholds at 1.14 and 1.26 V and their coefficient (tt: 0.9 / 2.0 mV
       over the supply, -0.85 / -0.93 mV/C).
   * - G2
     - The search kept the band counting above target, so cold starts locked above V_hi and set
       fine_exhausted at once; taps from vdd and thresholds from a fixed reference moved apart.
     - breaks wake and ramp rows
     - Taps from vref about 35..60 mV inside the window's ends; the band chosen by the sign of its
       count (cold: at least one below target, hot: at least one above, mid: the smaller error,
       one more count at the neighbour).
     - bench logic's cold_start_cold / _mid / _hot print each lock point and fail outside the
       window; the ramp runs of bench blocks end with fine_exhausted low (ramp_exhausted 0 at
       every corner by hand).
   * - G3
     - The drift room was budgeted against the tank's whole drift, and the ramp stepped no fine
       unit.
     - breaks or leaves untested row ramp
     - Room counted against the drift relative to the window at 3.9 and 4.1 GHz; one more ramp
       run from a lock point on V_lo by register override.
     - bench blocks prints room_min_mhz_3g9 / _4g1 (2.65 / 3.08 MHz at tt by hand) and
       ramp_fine_steps_min / _max (0 / 12 at tt; the override run and the hot edge step).
   * - G4
     - Start codes 15 / 7 / 0 left room one way only.
     - breaks row ramp
     - Start codes 14 / 14 / 6 (cold / mid / hot) from the drift relative to the window, which is
       nearly all on heating (doc/failures.md); ramp runs from each class's inner edges.
     - The ramp runs of bench blocks from the class edges, at every corner.
   * - G5
     - The rule on A g_m D K_vco within +-35 % cannot pass.
     - a plan error
     - The rows' rule: the model's -3 dB bandwidth at every lock point held while fine_exhausted
       is low.
     - model/rows.py lock_points (every band, fine code 0..15 and window segment); rows
       bandwidth_low and bandwidth_high.
   * - G6
     - With the reset window 7..23 a reference 8 MHz outside the range locked at 16x.
     - breaks the out-of-range requirement
     - Reset window 9..20 from bench blocks' band tables over three corners and -40/27/125 C and
       the class edges; the window narrowed at test from the bands kept at 243.75 and 256.25 MHz.
     - bench logic's cases 4 MHz outside each end with the reset window (239.75 and 260.25 MHz
       both lock at tt: listed misses ref_239m75_reset_window and ref_260m25_reset_window) and
       with the window set at test (both BAND_FAIL); scripts/reach.py states the reach at each
       corner (doc/datasheet.md, Reference range and the residual outside it).
   * - G7
     - 8 GHz ripple on vtune from the varactors' wells.
     - a hazard for noise, spur and the window
     - The VCO's table is measured with vtune on the loop filter, so the ripple's shift is in
       the model (G12); the ripple itself stays.
     - bench vco: 35.7 mV p-p through the filter's impedance, +424 ppm against vtune held
       (the shift is in the model's table since G12).
   * - G8
     - CI time: bench loop 26 min of wall time a corner, the fault reran a 14-minute bench blocks.
     - CI over its aim
     - The check runs are bench check, started in lock from its own VCO runs; bench blocks' VCO
       part from one sweep a band (600 s to about 190 s), the helper part's runs shortened; the
       runs that do not wait for each other side by side, three at most (bench blocks about 6
       minutes of wall time a corner, bench loop about 18, bench check about 9).
     - cpu_s and wall_s of benches blocks, loop and check, and CI's wall time in the README;
       benches check's rows check_count and check_correction.
   * - G9
     - The whole deck's transient stood on the edge of convergence (check run at slow with a
       4 ps largest step; the PFD's reset node).
     - a hazard for every loop run
     - Estimated wire loads on the PFD's reset loop (rstb 3 fF and its internal nodes), which
       keep a linear capacitance on the reset node.
     - The check run at slow with a 4 ps largest step, and the same deck with the supply ramped
       from 1.14 to 1.26 V over 400 ns (500 ns, no abort, every reference cycle at 16 VCO
       cycles), by hand (doc/failures.md).
   * - L1
     - A coupling cap drawn with its bottom plate (Metal5, the plate with the larger parasitic to
       the substrate) on the sampled node: smp's own capacitance grows, the held swing and K_pd
       fall, and main and dummy differ by their routes.
     - margin (bandwidth_low, spur)
     - The schematic's plate order (top plate on smp, sdp, smn, sdn; the bottom plate on the
       tank, which the tank's capacitance swamps) is kept by the layout for all four caps.
     - signoff's LVS on signoff/sspd.toml (a MIM's top plate comes first): matched; row kpd on
       the extracted cell 2.05 / 1.80 / 2.24 uA/rad at tt / slow / fast (the first drawn cell
       lost a quarter of K_pd to its hold nodes' wiring: coupling caps 11.7 fF,
       doc/failures.md); bench blocks' detector part on the extracted view at every corner.
   * - L2
     - Kickback cancelled only as far as main and dummy match: a dummy's coupling cap drawn
       10 % small, or vcop reaching the main sampler by a longer wire than the dummy, leaves a
       net charge on the tank every reference edge.
     - margin (spur)
     - Main and dummy samplers and their caps mirror images about one axis, vcop and vcon
       arriving symmetrically (layout/sspd.py); the pair and mirrors interdigitated or
       common-centroid with dummies at the ends.
     - The layout fault layout_dummy_cap (the dummy's caps drawn square) caught by signoff's
       LVS on signoff/sspd.toml; bench spur's kick path (spur_kick_dbc) on the extracted view at
       every corner: -77.7 / -76.0 / -77.9 dBc by hand at tt / slow / fast.
   * - L3
     - An oscillator model that drives each tank side as a source behind rs sees a kicked
       charge only as a current spike through rs: no tank voltage step and no phase shift, so
       the spur's kick path reads nothing whatever the sampler does.
     - breaks row 6's method
     - The Verilog-A oscillator drives each side through the tank's R_p || C_t and its phase
       answers injected charge through h(theta), fitted to charge kicks on the transistor VCO.
     - bench spur at tt against the same run with the transistor VCO: -75.9 dBc with the fitted
       oscillator, -73.0 with the transistor VCO (by hand, README); with the ideal tank's h,
       -74.9 against -80.0; tests/test_oscillator.py and tests/test_spur.py.
   * - L4
     - A lock run started at the preset lock point is not periodic yet: the residual phase
       decays with the loop's time constant (about 50 ns at 3 MHz), and over a window of a few
       reference cycles its trend leaks into the f_ref bin and reads as a spur.
     - breaks row 6's method
     - The slow trend is removed before the phase is folded over whole reference cycles.
     - tests/test_spur.py: a phase-modulated sine of known index with an exponential trend
       gives its dBc within 0.5 dB.
   * - L5
     - The ripple path taken with the plan's 150 MHz/V: K_vco of the band in use at the lock
       voltage differs by up to about 2x across the window, 6 dB on the ripple path.
     - margin (spur)
     - bench spur uses the oscillator fitted to the transistor VCO at the corner in the band
       in use, and the K_vco of its lock point.
     - rows va_f_fit (at most 0.2 %) and va_kvco_fit (at most 5 %) on bench spur at every
       corner: 0.015 to 0.017 % and 0.77 to 1.89 % by hand; K_vco 158.5 to 160.0 MHz/V at the
       lock points.
   * - L6
     - The oscillator model cannot show G7's path: the varactors' wells on vtune carry the
       tank's second harmonic, which a Verilog-A oscillator does not make.
     - a hazard for row 6
     - The figure is checked once against a run with the transistor VCO, coil and vco_buf.
     - bench spur at tt with the transistor VCO, by hand: its largest tone at 2 f_ref, -73.0
       dBc, vtune 36.5 mV p-p with the 8 GHz ripple (README).
   * - L7
     - .noise at a bias point whose tank nodes are held by ideal sources: each device's noise
       current flows into the holding source, and the node's voltage noise reads zero.
     - breaks row 5's method
     - Each device's own current-noise density is read (its drain's noise into the held node),
       not the node's voltage.
     - tests/test_noise.py; bench blocks' noise part at every corner (bench/parts/noise.py).
   * - L8
     - Densities from one bias point (the balanced tank) overstate the pair, which conducts for
       part of a cycle only, and leave out the tail's noise modulation.
     - margin (jitter)
     - Densities at several bias points across a cycle, each device's ISF scaled by its
       simulated current modulation (the effective ISF of Hajimiri and Lee, section III).
     - bench blocks' noise part prints each source's share at every corner.
   * - L9
     - Phase read too soon after a charge kick leaves out the amplitude's part: a kick moves
       the amplitude too, which decays over about 2Q/omega (a few cycles) and turns into phase
       where f depends on the amplitude.
     - margin (jitter, spur)
     - Each kick's phase is read against the free run several amplitude time constants after
       the kick, and one kick repeated at twice the charge shows the shift is linear.
     - bench/parts/isf.py at every corner in bench blocks (the 2x kick within 0.8 % of linear);
       tests/test_noise.py.
   * - L10
     - The reference's own phase noise is multiplied by N^2 (24 dB) inside the bandwidth even in
       a sub-sampling loop (only the detector's noise is not): a reference with a -130 dBc/Hz
       floor alone gives about 0.6 ps rms over a 4 MHz bandwidth.
     - margin (jitter)
     - The jitter row states the reference's phase noise that it assumes, as an input
       requirement of the datasheet.
     - bench blocks prints jitter_reference_ps (0.06 to 0.07 ps for -140 dBc/Hz at 10 kHz and
       -150 from 100 kHz up, the README's input requirement).
   * - G10
     - The sign-off run needed about 350 core-minutes (bench blocks 27 a corner, loop 22, check 15,
       spur 15, and the model-row fault's three reruns of bench blocks 83): on a 2-core machine
       about three hours against CI's 120 minutes.
     - hazard (CI time)
     - Every method kept: the model-row fault moves to a short bench of the loop's gain (bench
       gain, row gain_margin at tt: the filter, the detector about its lock phase and K_vco over
       the window in the band nearest 4 GHz, at the corner's temperature, 185 s of CPU); the
       check runs go beside bench loop's settling run from its band and lock voltage; bench
       spur's held run (a diagnostic) is by hand only and its lock run is 28 reference cycles.
     - The clean-clone sign-off run: its core-minutes and wall time in the README; the fault
       filter_r_half caught by row gain_margin (45.5 deg against 58.5 by hand at tt); the cuts'
       figures before and after at tt in doc/failures.md. The total stays over 150 core-minutes
       (signoff/pending: ci_core_minutes).
   * - G11
     - The VCO's enable pulled the tail's gate filter to vdd; the tail's own gate (about 38 pF) put
       the pole at 323 kHz, not the 12 MHz of its comment, leaving 15 uA at 64 ns when the pump
       connects and 5.4 of 7.0 mA at 1 us (tt), while the model restarted the VCO at full current.
     - breaks row wake_error on the circuit
     - The tail's gate stays at its bias through standby; an nMOS drain switch (1000u/0.13u)
       stops the current; a keeper of a third of the tail's gate area, its channel forming as the
       tail leaves triode, holds the gate's charge (without it the gate steps 140 mV at wake). The
       model's wake takes the VCO's measured start (frequency less its settled value and the
       amplitude's share against time after en), and a set without it fails to load for a wake.
     - bench blocks' start part (bench/blocks_vco_start.sp, bench/parts/start.py) at every corner
       and temperature, and row wake_error on it: the tail within 1 % of its current 12 / 14 /
       12 ns after en at tt / slow / fast (share at 64 ns at least 0.9995), frequency within
       0.4 MHz from 20 ns; wake_error in the clean-clone sign-off run (README).
   * - G12
     - The tank's second harmonic puts 35 mV p-p at 8 GHz on vtune through the filter's C2 and
       moves the VCO by +356 ppm against vtune held by 1 kohm onto 34 pF (+389 ppm against 1 nF)
       at band 14, 0.6 V, 27 C, tt; the model's table, swept with vtune held, left it out (8.6 mV
       of vtune at the lock point). An RC on the varactors' control would cost about 6 deg of
       margin and not lower the shift.
     - the model's VCO table off the circuit by 1.4 MHz
     - No RC: bench/blocks_vco.sp sweeps with the real loop_filter on vtune (iso, preset and gear
       low, the sampler's pump output on its input; the sweep's source through 250 ohm onto
       vtune and 50 ohm onto C1, which the 5 ns ramp would otherwise leave behind).
     - bench blocks at tt against the held sweep on the same commit: the table +352 ppm at band 14,
       0.6 V, 27 C (+363 / +313 ppm at -40 / 125 C, +77 to +440 ppm over the bands in use),
       within 4 ppm of the point check; f_low 3.5848 -> 3.5851 GHz, margin 57.63 -> 57.57 deg.
   * - G13
     - The tail's gate filter, sized from the 12 MHz comment, left the bias current's flicker
       (mirrored 70 times into the tail) about 10 dB down at 1 MHz: L(1 MHz) -108.6 dBc/Hz at tt,
       27 C, -104.9 at fast.
     - misses the plan's phase-noise budget
     - 75 kohm (rppd) into 30 pF of cmim and the tail's and keeper's own gates: the pole measured
       at 26 / 19 / 30 kHz at tt / slow / fast, 27 C; R no larger, since the gates' tunnelling
       current (40 to 80 nA) drops across it. The mirror's ratio is kept, so standby power is
       unchanged (the VCO draws 0.17 to 0.28 mA with en low). The 4 dB between the pushing run
       and the ISF's dc: the static run also carries the amplitude and the tail node's level
       through the tank's non-linear capacitance, which kicks at held bias points leave out;
       corrected for it L(1 MHz) moves by at most 0.4 dB.
     - bench blocks' noise part at every corner (pn_1mhz_dbc, estimates): -115.3 / -116.4 /
       -114.1 dBc/Hz at the worst temperature at tt / slow / fast (by hand); fast, 125 C misses by
       0.9 dB on the pair's white noise, not flicker (listed vco_pn_budget); FOM at 27 C 180.1 /
       182.4 / 178.0 dB.
   * - G14
     - The cuts first listed save at most about 150 of the 350 core-minutes, and a short bench
       for the fault costs time of its own in the rows stage.
     - hazard (CI time)
     - Cut where the time is, each cut shown at tt not to move its figure by more than 1 %:
       bench gain runs at tt alone (its row's reason: rows bandwidth_* and phase_margin hold
       every corner in bench blocks); bench spur's lock run from 40 to 28 reference cycles
       (spur_dbc -76.00 against -75.90 dBc). Tried and not taken, each for moving a figure or
       for a method it would weaken: the ISF's kicks in bench spur from 24 to 12 (too few for
       the ISF's fit, which fell back to the ideal tank's h: spur_dbc -71.6 dBc); the settling
       run shortened to 450 or 500 ns with the gear for 150 to 300 ns (the model at tt leaves
       0.12 to 1.39 ps p-p in the last 16 cycles against 0.09); the noise part's free-running
       cycles shortened (their bias points would be read before the tank's gate filters
       settle).
     - The table of CPU by bench and part in doc/failures.md (section CI).
   * - G15
     - A disturbance that slips the locked loop past the helper's dead zone leaves the /8's edge
       outside it while the frequency is right: the logic took the repeated `act` for a loss of
       lock and held LOST until a restart, with the helper pumping against the detector (bench
       logic at tt on the logic before the fix: a 1.5 MHz reference step, 13 slips, LOST, then
       a static offset of -40.8 ps with `act` at every look).
     - hazard
     - In LOCKED a repeated `act` with the count within 2 starts a relock: ACQUIRE (the
       helper's frequency pull), then the re-phase and the watch as after an acquisition, at
       most RETRIES (4) failed checks, then LOST; the relocks are counted in register RELOCKS
       (0xD). A count off by more than 2 is LOST at once.
     - bench logic (`python3 bench/logic.py --params model/params_tt.json`): case relock_ref_step
       LOCKED again after the step (logic.relock_us), no `act` and no PFD pulse past the dead zone for
       100 us after; case relock_runs_out (a reference beyond the band's reach): one relock,
       four failed checks, LOST.
   * - G16
     - The geared loop's margin at slow, -40 C in band 10, where K_vco and K_pd are highest, is
       38.1 deg against the plan's 40 (the model's rows on the sign-off run's figures): the
       gear's switch across R gave about 1.15 kohm there, so R in gear was R/2.77.
     - margin (wake_error)
     - The switch at 32 um a side and R_g 3.14 kohm: R/3.3 to R/3.6 over the corners.
     - model/rows.py's pm_geared_min_deg in bench blocks at every corner (doc/datasheet.md,
       Other figures); row wake_error.
   * - G17
     - The model's standby leakage on vtune was read on the filter alone at 0.6 V (0.13 to 0.20
       nA at 125 C), while the whole node leaks 0.26 / 0.01 / 1.26 nA at the lock voltage at
       tt / slow / fast, most of it the varactors' gate current (bench standby, by hand).
     - hazard (row wake_error read a fraction of the leakage)
     - Bench blocks' filter part reads the leakage with the VCO in standby on vtune at 0.25,
       0.6 and 0.95 V; the model's standby holds vtune under that table. The droop itself at
       fast stays over the plan's 8 mV (listed, standby_droop).
     - Row wake_error in CI; bench standby's droop part by hand.
   * - G18
     - The logic kept running on clk_log through standby: about 1.0 mW at typical on the routed
       logic, with about 1 mW of analog standby draw, against 1.5 mW for both.
     - plan (the standby budget)
     - A clock gate (rtl/haglo_clkgate.sv) stops 136 of the logic's flip-flops once STANDBY has
       parked; the bus, the synchronisers, the state register and `parked` stay clocked; the
       gate opens on the edge that leaves STANDBY. At fast the analog IP and the logic together
       still miss 1.5 mW (listed, standby_power).
     - bench logic's case standby_500us (no gated edge after 20 us of standby; codes kept); bench
       flow's standby_power_mw and the gate's clock-gating checks (gate_setup_slack_ns,
       gate_hold_slack_ns).
   * - G19
     - The top level joined the blocks with no wire load between them, though several benches
       assume such loads.
     - hazard (every whole-PLL run)
     - netlist/haglo.sp carries estimated wires on the sampler's drive, refd, vtune, vref,
       vptat, the controls and the bias lines; not on bufp/bufn, clk2g and fdiv, which bench
       loop's settling run drives from fitted stand-ins (listed, top_wires_fitted).
     - Every bench that runs the whole PLL (loop, check, cold_start, standby); row cold_start
       3.9105 GHz against 3.9104 by hand.
   * - G20
     - The logic was not in any transistor run: the settling run drove its controls from timed
       sources.
     - hazard (the check)
     - Bench loop's settling run takes fll_en and act_clr from rtl/ in Icarus through ngspice's
       d_cosim, started at acquisition on the bench's band by a bench wrapper with its lock
       check scaled; the gear and the /8's release stay timed sources, since the logic raises
       the gear only in WAKE (listed, loop_logic_wake).
     - Row logic_locked (the lock flag rises and holds) at every corner in CI.
