HAGLO design review
===================

The review of the plan (the specification's section "The check (CI)", paragraph Design review)
found the cases below; the plan (architecture, all sections) carries each fix. R1 to R10 are the
first review's findings; S1 to S5 the cases of a second reading of the plan, each checked here
with the shortest simulation that shows it where its part exists. Each row names the test or run
that covers it, or says plainly that none runs yet and which part will run it.

Severity: *breaks* (a locked row or a requirement fails), *margin* (a row's margin is cut),
*plan* (an error in the plan's figures).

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
     - Rows bandwidth_low, bandwidth_high, phase_margin: not run yet (the edge-by-edge model
       and the blocks bench are pending). The linear sizing is tested by tests/test_linear.py.
   * - R2
     - Drift room smaller than the drift: 66 MHz over 165 C against 59.5 MHz of room from a
       band chosen at -40 C.
     - breaks row 3
     - Tank coefficient <= 0.3 MHz/C; a PTAT tap (bias port vptat) classes the temperature
       during band search through win_comp (tsel), which picks the preset tap (psel) and the
       fine start code.
     - The ports vptat, tsel, psel0/psel1 exist in the first cut (netlist/bias.sp,
       netlist/win_comp.sp, netlist/loop_filter.sp). Rows ramp_slips and ramp_error: not run
       yet (the model's ramp run, both ways, is pending).
   * - R3
     - Wake offset understated and gear x2 too weak: 72% of restart phases still slip at 1 us
       at the 2.5 MHz corner.
     - breaks row 4
     - Budget 4.2 MHz (5.2 MHz also run); gear x3 to x4 (sspd's gear leg) for 0.5 us.
     - Row wake_error: not run yet (the model's wake run over 32 restart phases is pending).
       sspd's bench measures the gear ratio.
   * - R4
     - Lock declared while slipping: the count moves 0.64 counts for a 10 MHz slip.
     - breaks a requirement
     - fll_pump's en gates only its current; act reports while the FLL is off; lock needs no
       act for 4096 reference cycles after the re-phase.
     - fll_pump's bench shows act set with en = 0. The logic-bench case is not run yet (the
       logic is pending).
   * - R5
     - Dead-zone margin after a cold start: the error can rest 50 ps from the dead zone's edge
       and divider skew drift then fires the FLL every cycle.
     - breaks row 3
     - Re-phase the /8 after every acquisition; the budget t_reset + T_vco/2 + re-phase
       uncertainty + skew drift <= 0.7 DZ at every corner.
     - DZ from bench/fll_pump.sp: 1.79 ns at tt (1.95 slow, 1.57 fast); bench loop: zero FLL
       pump pulses in the settled window (figure fll_pulses) at tt, slow and fast, none in the
       whole run at tt and slow, one in the geared start at fast. The skew drift into the
       model's ramp: not run yet.
   * - R6
     - A reference outside the range locks with no flag: the count sees only f_vco/f_ref.
     - breaks a requirement
     - BAND_FAIL also when the chosen code lies outside a code window in registers; the residual
       is stated by analysis.
     - Not run yet: the logic and its bench cases (200, 238, 262, 300 MHz, 15x, 17x) are
       pending; the residual is listed in signoff/pending.
   * - R7
     - Fine-step phase error twice the plan's: 16 to 18 ps of the 20 ps row.
     - margin of row 3
     - The unit's capacitance ramps over >= 1 us (control RC), steps >= 5 tau apart, unit
       <= 1.2 MHz at 4.1 GHz.
     - bench/vco_fine_step.sp with scripts/fine_step.py: f(t) through one fine-unit switch at
       tt, -1.23 MHz, 10..90 % in 1.33 us (bench/vco.sp, statically: 0.99 MHz, and a ramp of
       0.999 us at fast, listed). Row ramp_error: not run yet.
   * - R8
     - Lock run too short at the lowest-gain corner, CI over its aim.
     - breaks row lock, CI time
     - Run length from the loop's settling (>= 0.75 us), one ngspice a corner, corners side by
       side.
     - bench loop prints run_ns, cpu_s and wall_s: a 600 ns lock run (the error is within
       0.5 ps by 460 ns at tt), 1253 / 1252 / 1414 s of CPU at tt / slow / fast for the whole
       bench; the README keeps them.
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
     - Not run yet: the standby bench is pending.
   * - S1
     - act is a pulse of a few ns and the logic samples it at refd/4: a slipping loop is never
       seen, so LOCKED is set on it.
     - breaks a requirement
     - fll_pump latches act until the logic clears it through a new port, act_clr
       (netlist/fll_pump.sp, netlist/haglo.sp).
     - bench/fll_pump.sp shows the latch set by a pulse beyond DZ and cleared by act_clr. The
       logic-bench case with act's real timing is not run yet (logic pending; listed).
   * - S2
     - The /8 is released by a late logic signal, about 0.8 ns after refd, plus ripple delay:
       the dead-zone budget fails.
     - breaks row 3, lock
     - Retime div_rstn with a refd flop beside the /8 and match the fixed delay in the PFD's
       refd path.
     - bench/tspc_div8.sp measures the release-to-edge delay (one ripple delay after the first
       input edge). The retiming flop waits for the logic's REPHASE (listed in signoff/pending).
   * - S3
     - A cold start presets vtune near V_hi with code 15: a residual of one band step drives
       vtune above the supply, and the fine bank is already exhausted.
     - breaks row 3
     - The high tap sits below V_hi by one worst coarse step plus the cold class's drift; the
       low tap above V_lo by the hot class's drift.
     - bench/loop_filter.sp prints the taps; their placement from the VCO bench's step and the
       model's ramp runs from both residuals are not run yet (listed).
   * - S4
     - vptat spans a ratio of 1.7 over temperature, so the vtune thresholds (ratio 3.8) class
       every start as mid.
     - breaks row 3
     - win_comp switches to thresholds inside vptat's span when tsel is high.
     - bench/win_comp.sp prints the tsel thresholds; bench/bias.sp prints vptat at -40, 27 and
       125 C. The model taking the class from them is not run yet (listed).
   * - S5
     - Range rows measured with vtune anywhere in the window and code 7, while band search
       presets by class: an in-range reference ends in BAND_FAIL.
     - breaks row 1
     - Measure f_low and f_high at each temperature with its class's preset tap and fine code.
     - Not run yet: the blocks bench is pending (listed).
