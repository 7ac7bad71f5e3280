# HAGLO

HAGLO is a 4 GHz forwarded-clock PLL for the transmit side of a die-to-die link on IHP SG13G2.
It multiplies a 243.75 to 256.25 MHz reference by 16 to give 3.9 to 4.1 GHz on a differential
CML lane, from 1.2 V (1.14 to 1.26 V) over a junction range of -40 to 125 C.

It is a sub-sampling PLL: the reference samples a full-PMOS LC VCO directly (after De Astis et
al., "A 5-GHz fully integrated full PMOS low-phase-noise LC VCO", IEEE JSSC 40(10), 2005), with
a dummy sampler against kickback. A pump pulsed for two cycles of the VCO's /2 drives a
second-order filter (after Gao, Klumperink, Bohsali and Nauta, "A low noise sub-sampling PLL in
which divider noise is eliminated and PD/CP noise is not multiplied by N^2", IEEE JSSC 44(12),
2009). A dead-zone frequency-locked helper sets the ratio and falls silent in lock: a CML /2, a
TSPC /8, a tri-state PFD of kit flip-flops and a dead-zone pump. Band search, drift tracking
and a standby that keeps its codes belong to the logic (rtl/), whose bench closes its loops
around the model on the figures measured at the typical corner.

Every analog block is a hand-written ngspice subcircuit on the kit's sg13_lv devices, cap_cmim
and rppd (netlist/), with its shortest bench (bench/). An edge-by-edge model of the loop
(model/) takes its parameters from bench `blocks`, which measures every block at the corner's
process and supply at -40, 27 and 125 C.

## Block diagram

```
 refin ─► ref_buf ──ref,refb,pulse──► sspd (sampler + dummy + degenerated pump, gear x9) ────┐ icp
             │ refd      ▲ clk2g         ▲ tankp/tankn (own coupling caps)                   ▼
             │           │               │                                   loop_filter (R/3.5 in gear) ─ vtune ─► vco ─┬─ tank
             ├──────────►│ pfd ◄── tspc_div8 ◄── cml2cmos ◄── cml_div2 ◄──┐   ▲ iso, preset, psel, gear   ▲       │    │
             │    (rstn) │up│dn     fdiv (250 MHz) │ clk2g                │   │                           │     coil   │
             │           │  ▼                      ▼                      │   │                           │            │
             │           │ fll_pump (dead zone) ─ icp   tspc_div4 (clk_cnt)└── vco_buf ◄─────────────────┼────────────┤
             │           │  │ act (latched; act_clr)                         │ ──► lane_driver ─► lanep/lanen
             └► tspc_div4 (clk_log) ─► haglo_ctrl (rtl/) ◄── lo, hi ◄── win_comp ◄── vtune / vptat
 bias (constant-gm, start-up leg) ──► one current a consumer; vptat ──► win_comp
```

netlist/haglo.sp joins the blocks.

## Results

Each figure names the run that made it and its view: **schematic** (transistors with junction
areas and estimated wire loads), **extracted** (the drawn detector `sspd` from its layout,
capacitance only, with the other blocks' schematics: as every bench of the PLL runs it),
**model** (the edge-by-edge model on figures that bench blocks measured at the same corner), and
**estimate** (phase noise and jitter). The rows are the locked rows of
signoff/haglo.limits.toml; a row not met or not run says so, and signoff/pending gives its reason.

The figures marked **CI** come from the clean-clone sign-off run of commit 97bda37 (a new clone,
an empty HOME, CI=true, `bash .ci/run`, on eight cores, 2698 s): SIGNOFF PASS on
signoff/haglo.toml (every row met, the three faults caught) and on signoff/sspd.toml (its row and
the layout fault).

| Row (locked limit) | tt | slow | fast | Run | View |
|---|---|---|---|---|---|
| range_low: lowest f reached <= 3.9 GHz, worst of -40/27/125 C (vtune between the window's thresholds, fine code 7; vtune on the loop filter) | 3.585 GHz | 3.509 | 3.655 | bench blocks, clean-clone sign-off run (.ci/run), CI | extracted |
| range_high: highest f reached >= 4.1 GHz, worst of -40/27/125 C | 4.497 GHz | 4.493 | 4.497 | same | extracted |
| band_overlap: >= 0.3 of a step | 0.66 | 0.61 | 0.62 | same | extracted |
| bandwidth_low: least -3 dB bandwidth >= 2.5 MHz | 3.19 MHz | 2.97 | 3.22 | bench blocks (model/rows.py), clean-clone sign-off run (.ci/run), CI | model |
| bandwidth_high: greatest -3 dB bandwidth <= 6 MHz | 4.81 MHz | 4.84 | 5.37 | same | model |
| phase_margin: >= 50 deg | 57.5 deg | 55.3 | 57.9 | same | model |
| ramp_slips: no slip, -40 to 125 C and back at 20 C/ms | 0 | 0 | 0 | bench blocks (bench/logic_runs.py, the logic in Icarus), clean-clone sign-off run (.ci/run), CI | model |
| ramp_error: peak phase error <= 20 ps | 4.21 ps | 5.56 | 5.14 | same | model |
| wake_error: <= 5 ps 1 to 2 us after a wake, 10 C from where it slept (the VCO's measured start, vtune's measured leakage) | 1.97 ps | 4.38 | 3.31 | same | model |
| jitter: <= 1.5 ps rms, 10 kHz to 100 MHz (stretch 1.3) | 0.157 ps | 0.164 | 0.159 | bench blocks (model/noise.py), clean-clone sign-off run (.ci/run), CI | estimate on extracted |
| spur: <= -42 dBc (stretch -45) | -75.9 dBc | -72.3 | -80.2 | bench spur, clean-clone sign-off run (.ci/run), CI | extracted detector, fitted oscillator |
| duty: 46..54 %, 16 mismatch samples a corner | 49.68 to 50.25 % | 49.52 to 50.26 | 49.73 to 50.34 | bench driver, clean-clone sign-off run (.ci/run), CI | schematic |
| power: <= 36 mW at tt | 27.02 mW (the alignment run at the lock voltage, pump side isolated; the logic adds 1.38 mW running, bench flow) | | | bench loop at tt, clean-clone sign-off run (.ci/run), CI | extracted |
| lock_typical, lock: settled p-p <= 1.0 ps | 0.219 ps | 0.177 | 0.278 | bench loop (settling run, the logic in it), clean-clone sign-off run (.ci/run), CI | extracted, VCO and dividers fitted |
| lock_typical_ratio, lock_ratio: 15.999..16.001 | 16.0000 | 16.0000 | 16.0000 | same | same |
| lock_typical_start, lock_start: start error >= 20 ps | 71.2 ps | 83.2 | 60.9 | same | same |
| model_agreement: <= 20 % | 7.1 % | 5.0 | 11.0 | bench loop (settling run against the model), clean-clone sign-off run (.ci/run), CI | model against extracted |
| logic_failures: 0 | 0 (listed misses in bench/logic_tb/known_misses.txt: 2) | | | bench logic (model/params_tt.json), clean-clone sign-off run (.ci/run), CI | model |
| logic_cases: >= 8 | 27 | | | same | model |
| logic_reset: no unknown output after reset | 0 | | | same | RTL in Icarus |
| slack_setup_slow, slack_hold_slow: >= 0 ns at the slow Liberty (1.08 V, 125 C) with a 5 % derate | | 2.540 / 0.321 ns | | bench flow (python3 flow/run.py), clean-clone sign-off run (.ci/run), CI | routed logic |
| slack_setup_fast, slack_hold_fast: >= 0 ns at the fast Liberty (1.32 V, -40 C) | | | 2.814 / 0.099 ns | same | routed logic |
| slack_derate: >= 5 % (measured on the worst clk_log path) | 5.0 % | | | same | routed logic |
| route_violations: 0 (router and antennas) | 0 | | | same | routed logic |
| logic_locked (own row): rtl/ in Icarus through ngspice's d_cosim in the settling run declares LOCKED | 1, at 552.7 ns | 1, at 552.9 | 1, at 552.6 | bench loop (settling run), clean-clone sign-off run (.ci/run), CI | extracted, VCO and dividers fitted, logic RTL |
| cold_start (own row): whole PLL at ss, 1.14 V, -40 C, VCO >= 3.4 GHz | | 3.910 GHz (band 16, mid tap) | | bench cold_start, clean-clone sign-off run (.ci/run), CI | extracted |
| check_count, check_correction (own rows): the check runs on transistors, every reference cycle at 16 VCO cycles, the correction's sign right | 0 misses, sign right | 0, right | 0, right | bench loop (the check runs), clean-clone sign-off run (.ci/run), CI | extracted |
| va_f_fit, va_kvco_fit (own rows): the Verilog-A oscillator against the transistor VCO, frequency <= 0.2 %, K_vco <= 5 % | 0.016 %, 0.78 % | 0.016, 1.18 | 0.017, 1.54 | bench spur, clean-clone sign-off run (.ci/run), CI | transistors against the model |
| gain_margin (own row, tt): the model's least margin in the band nearest 4 GHz on bench gain's filter, detector and K_vco, >= 50 deg | 58.4 deg | | | bench gain, clean-clone sign-off run (.ci/run), CI | model |
| kpd (signoff/sspd.toml): the drawn detector's gain, 1.6..2.5 uA/rad | 2.05 | 1.80 | 2.24 | bench sspd_row, CI | extracted |

The check runs (transistors alone, ten reference cycles after the VCO's start, from bench
loop's band and lock voltage, extracted detector), read by rows check_count and check_correction:
check_ratio 15.9996 / 16.0001 / 15.9991 and check_power_mw 26.96 / 26.20 / 28.15 mW at tt / slow / fast (CI).

The benches are deterministic, so a run of the same tree gives the same figures. Which run gave
each figure is in the table's Run column; the figures of the sections below that predate the
drawn detector say so.

`model_error_pct` (row model_agreement) is defined as the largest difference between the phase
error of bench loop's settling run and that of the model started from the same codes, start
error and filter state (C1 and vtune at the first sampling instant), with its /16 edges where the
settling run's lie and its gear falling after the same reference edge, taken edge by edge over
the whole run (600 ns, a phase step of 55 to 73 ps pulled in with the gear for its first
300 ns), both wrapped into one VCO period, as a percentage of the start error.

Bench loop is in the specification's two-run form, since one lock run with every block as
transistors takes over 30 minutes of one core a corner:

- the **settling run** (600 ns, the gear for the first 300 ns) has bias, ref_buf, sspd,
  loop_filter, pfd, fll_pump, the /4s and win_comp as transistors, and the VCO, coil, VCO buffer,
  CML /2, CML-to-CMOS, /8 and lane driver as stand-ins fitted at the corner to transistor runs of
  the whole deck in the band in use (bench/fitted; the oscillator is veriloga/vco_phase.va,
  compiled with openvaf, which integrates its phase from a frequency line in vtune);
  rows lock, lock_ratio and lock_start (and their typical-corner rows) read it;
- two **check runs** on transistors alone, run by bench loop beside its settling run
  (bench/check.py), started in lock from the bench's band and lock voltage and their own
  alignment run, with the first reference edge a few ps after and before the lock phase that
  the alignment run gives, each for ten reference cycles after the VCO's start: every
  reference cycle holds exactly 16 VCO cycles (check_count_misses 0), and the difference of
  the two runs moves C1 and vtune the way that pulls the phase back (correction_sign_ok 1).
  Row power reads bench loop's alignment run on transistors at the lock voltage (the whole
  deck at 16 x f_ref, the pump side isolated); the later check run gives the same within
  0.1 mW at tt (check_power_mw).

Bench blocks measures every block at the corner's process and supply at -40, 27 and 125 C, each
part on its own deck under bench/ (bench/parts/ reads them):

- VCO: the band table from one vtune sweep a band and temperature with vtune on the loop filter
  (so the tank's second harmonic on the varactors' wells, +352 ppm at band 14, 0.6 V, 27 C at tt,
  is in it), the fine unit and its capacitance's ramp, the tank's temperature coefficient;
- the VCO's start after a wake (bench/blocks_vco_start.sp): tail current, frequency and amplitude
  for 110 ns after `en` rises from standby's operating point, at a fixed 5 ps step;
- detector (driven at the tank amplitude the VCO part measured): K_pd about the lock phase in
  each gear, its offset and clip, the gear's release charge;
- filter: R, R in gear, C1, C2, the preset taps and the standby leakage onto vtune;
- helper: the dead zone, the FLL pump's current, the PFD's reset time, the /8's release;
- window: the thresholds on vtune and on vptat, their hysteresis, vref;
- noise: the VCO's impulse sensitivity from 24 charge kicks and .noise at the cycle's bias
  points, and the in-band sources (see Noise estimates).

The model's rows then run over every lock point in the comparators' window at every fine code
0..15 (about 1900 a corner), and the logic in Icarus runs the ramp and the wake around the model
(bench/logic_runs.py). The figures of the clean-clone sign-off run that no row reads (K_vco, the
band in use, the geared margin, the jitter by source, the check runs' power and ratio, the logic's
lock times) are in doc/datasheet.md, "Other figures"; every figure of a bench is in its log
(build/signoff/haglo/spec/BENCH/CORNER/command.log after `make test`).

![Lock transient](doc/lock_transient.png)
![Tuning curves](doc/tuning_curves.png)

Both PNGs are made by scripts/plots.py; each footer names its run. The lock transient is bench
loop at tt (as `make loop` runs it; this one from the clean-clone sign-off run's folder): the
settling run (the VCO and dividers fitted, the rest schematic) and the model from the same start.

## The drawn detector

`sspd` (the main sampler, its dummy, the degenerated pair, the steering and its buffer, the gear
select and the pulsed pump's mirrors; 61 MOS, 6 cap_cmim, 6 rppd) is drawn by its own klayout.db
script, layout/sspd.py (`make layout` writes build/gds/sspd.gds; the GDS is not committed), from
the kit's PCells (SG13_dev), placed and wired by the script: devices in rows, one Metal3 track a
net in the channel below each row, Metal2 stubs, Metal4 trunks between channels. The main and
dummy samplers with their coupling caps are mirror images about one axis, vcop and vcon reach
them on tracks symmetric about it, and the pair, tails, steering switches and mirror diodes are
ABBA with dummy devices at the row ends. 93.6 x 85.7 um.

![sspd layout](doc/sspd_layout.png)

signoff/sspd.toml (kind analog) holds the cell's DRC (the kit's KLayout deck: no violation), LVS
(Magic and netgen: 73 devices and 11 ports match), its extraction (capacitance only, about 589 fF
of wiring) and one row on the block alone, `kpd` (bench/sspd_row.sp, the detector's gain at the
lock phase on the extracted cell, 1.6 to 2.5 uA/rad: 2.05 / 1.80 / 2.24 at tt / slow / fast),
with the layout fault (the dummy's coupling caps drawn square: caught by LVS). `make test` runs it
beside signoff/haglo.toml. In signoff/haglo.toml sspd has its layout key, so every bench of the
PLL (blocks, loop, check, spur) simulates the **extracted** detector with the other blocks'
schematics; hand runs do the same (`make extract`, build/extracted/sspd.spice; `--schematic`
takes the schematic, which carries no wire loads). The first drawn cell lost a quarter of K_pd to
its hold nodes' wiring (3 to 5 fF against 7.6 fF coupling caps); the caps are now 11.7 fF
(doc/failures.md).

## Reference spur

Bench spur (bench/spur.py, every corner, on the extracted detector): the oscillator in the band
in use is fitted to the transistor VCO at the corner (bench/parts/oscillator.py: frequency over
vtune 0.25..0.95 V, amplitude, the tank's R_p || C_t a side from the coil's L and Q, and its
phase's response to injected charge h(theta), fitted to 24 charge kicks on the transistor VCO),
then bias, ref_buf, sspd, loop_filter and that Verilog-A oscillator (veriloga/vco_phase.va,
loaded by vco_buf and the CML /2 as in the PLL) run 28 reference cycles from the lock point with
the loop closed. Over the last 16 cycles the oscillator's own phase is fitted to a cubic trend and
tones at 1 to 4 x f_ref; a tone of phase amplitude A gives sidebands of J1(A)/J0(A). spur_dbc is
the largest tone, which holds both paths (vtune's ripple through K_vco, and the sampler's
kickback on the tank through h); vtune's tones times K_vco give the ripple path
(spur_ripple_dbc). The row's figures are in Results; by hand, `python3 bench/spur.py --corner C
--out DIR --held` adds the same run with vtune held, the kick path alone (spur_kick_dbc: -77.7 /
-76.0 / -77.9 dBc at tt / slow / fast, on the extracted detector with 40 cycles). Checked once at tt
against the same run with the transistor VCO, coil and vco_buf in the oscillator's place
(`--transistors`, phase from the tank's zero crossings): -73.0 dBc, its largest tone at 2 f_ref,
against -75.9 with the fitted oscillator; its vtune carries the varactors' 8 GHz ripple (36.5 mV
p-p, G7), which no Verilog-A oscillator makes.

The fit is judged by two rows of the project's own on bench spur: va_f_fit (the largest frequency
error over the window, at most 0.2 %) and va_kvco_fit (the largest K_vco error, at most 5 %), in
Results. Bench loop's
settling run uses the same module with the tank's and the kick's parameters at their defaults
(0), fitted there to the whole deck's free runs.

## Noise estimates

ngspice has no periodic noise analysis and its devices are silent in transient, so phase noise
and random jitter here are **estimates** from simulated sensitivities and device noise (bench
blocks' noise part, bench/parts/isf.py and bench/parts/noise.py, combined by model/noise.py):

- the VCO's impulse sensitivity from 24 charge kicks of 5 fC across one cycle in one transient
  (trap, 200 steps a cycle) at 27 C, each phase shift read against the free run after the
  amplitude has recovered; a kick repeated at twice the charge lands within 0.8 % of twice the
  shift; at -40 and 125 C a run without kicks gives f, amplitude and the bias points, and the ISF
  keeps its 27 C shape scaled by that temperature's q_max;
- each VCO device's drain-current noise from .noise at 8 bias points over the cycle (the tank
  nodes held), weighted by the ISF into an effective ISF per group (tail, pair, varactors, the
  coil's loss, the VCO's bias current), flicker included;
- in band: the loop filter's R (4kTR into vtune through K_vco), the sampler's kT/C, the pump's
  output noise in hold (sspd at the lock point), ref_buf's noise over the edge's slope, and the
  reference itself: an input requirement of -140 dBc/Hz at 10 kHz and -150 dBc/Hz from 100 kHz
  up at 250 MHz (multiplied by 16^2 in band);
- each source shaped by the model's loop at every lock point (no N^2 on the detector's noise),
  integrated from 10 kHz to 100 MHz: jitter_ps is the worst lock point and temperature.

By hand on the extracted detector at tt (`make params`): 0.157 ps rms (VCO 0.095, filter R 0.071,
pump 0.071, reference 0.069, sampler 0.027 ps), against 1.5 ps (stretch 1.3); 0.164 / 0.159 ps at
slow / fast. The VCO's free-running L(1 MHz), the worst of -40 / 27 / 125 C, is -115.3 / -116.4 /
-114.1 dBc/Hz at tt / slow / fast (-117.4 / -118.9 / -116.1 at 27 C), against the plan's -115:
the tail's gate filter (75 kohm into its own gate, the keeper's and 30 pF, about 26 kHz at tt)
leaves the bias current's flicker 16 to 20 dB under the white noise, and fast at 125 C misses by
0.9 dB on the pair's white noise (listed, vco_pn_budget). FOM at 27 C: 180.1 / 182.4 / 178.0 dB
(8.70 / 7.16 / 10.49 mW). A pushing run (+-100 uA into the tail at tt, 27 C) gives -10.5 MHz/mA
against -6.2 from the ISF's dc: the static pushing carries the amplitude (+34 mV/mA a side) and
the tail node's level (+26 mV/mA) through the tank's non-linear capacitance, which the kicks and
the held bias points leave out, so the tail-borne flicker reads 4.5 dB low; with it L(1 MHz)
moves by at most 0.4 dB. Leeson's formula with the tank's Q of 10, F = 2 and the VCO's power from
the same run gives -123.9 dBc/Hz at tt, 27 C.

![Phase noise by source (estimate)](doc/phase_noise.png)

## The logic's layout

Bench flow (`python3 flow/run.py`; `make flow` writes to build/runs/flow) takes rtl/*.sv, top
haglo_ctrl, through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) in
build/flow/ on one core, with flow/config.mk and flow/haglo_ctrl.sdc. The steps that run are the
flow's `make finish`: synthesis with yosys's built-in read_slang, floorplan at 55 % utilisation
with the power grid, placement, the clock tree (clusters of 8, buffers every 100 um), timing
repair at both corners after the tree (flow/post_cts.tcl reads the SDC again on the built tree),
global and detailed routing with antenna repair, fill cells without decaps, and the final report
with OpenRCX and the merged GDS. The flow's `make lvs` fails as installed and is not run; its
KLayout DRC (`make drc`) is not run either; no GDS is committed. The script then times 6_final
once at each corner with that corner's Liberty alone, as sign-off does: slow (1.08 V, 125 C)
with the extraction's RC x1.11, fast (1.32 V, -40 C) x0.89, on propagated clocks with the SDC's
5 % derate early and late on cells and nets. route_violations is the detailed router's count
after its last pass plus check_antennas on 6_final. A missing or garbled report, a check_setup
warning or a slack with no constrained path stops the script with an error.

clk_log is constrained at 14 ns (71.4 MHz against at most 64.06 MHz), clk_cnt at 12.5 ns (80 MHz,
above band search's 72 MHz); the two are asynchronous, their crossings through the synchronisers
bounded to 12.5 ns with no hold check; lo, hi, act and rst_n are bounded to 3 ns to their first
flop. The routed logic's cells, area and power (an estimate at typical with OpenSTA's default
activity, not a workload) are in doc/datasheet.md, "Other figures".

![The routed logic](doc/flow_layout.png)

## Standby, wake and relock

Bench standby (`make standby CORNER=c`, by hand, outside CI: CI's budget has no room for its
20 minutes a corner) runs the whole IP as transistors (the detector extracted) in the state that
the logic sets in STANDBY: its supply current at -40, 27 and 125 C, vtune's leakage and droop
over 500 us at 125 C, and a wake from that droop, 10 C colder, on the fitted oscillator with the
detector, pumps and filter as transistors, against the model from the same start. At 125 C the
analog IP draws 1.10 / 0.82 / 1.48 mW at tt / slow / fast and the gated logic 0.32 mW at typical
(bench flow), so fast misses the plan's 1.5 mW (standby_power); vtune droops 3.9 / 0.16 / 21 mV
from the lock voltage in 500 us, mostly through the varactors' gate current, so fast misses the
plan's 8 mV (standby_droop), and the model's wake row, which now takes that leakage against
vtune, still holds. The wake on transistors is within 0.1 ps of the loop's own lock point 1 us
after `en` at tt, slow and fast (the model from the same start 0.5 to 0.6 ps). The logic's lock, relock and wake times come from bench logic (the RTL in Icarus around the
model) in CI. doc/datasheet.md, "Standby, wake and relock", has every figure with its run and
view, and doc/standby_wake_tt.png the wake.

## Status

This version adds the logic's OpenROAD flow (bench flow: the six flow rows met), a clock gate
that stops most of the logic in standby, the logic itself inside bench loop's settling run (row
logic_locked), bench standby (by hand), the datasheet, the geared loop's margin at slow (43.4 deg
against 38.1, doc/failures.md), vtune's real standby leakage in the model, estimated wires at the
top level and a shorter VCO start run and driver run. What is not met or not built stands in
[signoff/pending](signoff/pending), which CI prints. In short:

- CI: the clean-clone run of commit 9cf5624 took 2319 s (39 minutes) of wall time on eight cores,
  SIGNOFF PASS on signoff/haglo.toml and signoff/sspd.toml, with the same row figures as the run
  of 97bda37 in Results. Its benches' own cpu_s, faults included, add up to about 294
  core-minutes: bench blocks 2139 to 2181 s a corner, loop 2120 to 2232, spur 667 to 695, flow
  482, gain 192, logic 48, the 48 driver runs about 460 by their wall times, cold_start about
  100, the faults about 680, signoff/sspd.toml about 620. The run of 97bda37 read 2698 s and 338
  core-minutes on the same benches, and the unchanged bench spur read 550 to 570 s a corner in
  the run before this version, so these CPU figures carry the machine's load during each run;
  either way the run is over the budget of 150 core-minutes (aim 120) and 30 minutes
  (ci_core_minutes).
- The model's rows and the transistor runs meet every locked row at every corner; jitter 0.157 to
  0.164 ps rms (an estimate) against 1.5, spur -72.3 to -80.2 dBc against -42.
- The VCO's L(1 MHz) misses the plan's -115 dBc/Hz at fast, 125 C by 0.9 dB (vco_pn_budget).
- Standby misses two of the plan's budgets at fast, 125 C: the analog IP and the gated logic
  draw 1.80 mW against 1.5 (standby_power), and vtune droops 21 mV in 500 us against 8 mV,
  mostly through the varactors' gate current (standby_droop); the model's wake row takes that
  leakage and holds.
- The logic in the settling run drives fll_en and act_clr and declares LOCKED; the gear and the
  /8's release stay timed sources there (loop_logic_wake).

## Ports, registers and budgets

The datasheet, doc/datasheet.md, holds the ports with their levels and loads, the register map,
the operating conditions, every row with its min, typ and max over the corners, each block's
budget, and the references just outside the range that still lock.

## Running it

You need, on the machine: ngspice (45) with its XSPICE code models and Icarus's d_cosim shim
(ivlng), the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), Icarus Verilog, OpenVAF, yosys
(with read_slang), OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` with the platform
ihp-sg13g2, KLayout's Python module, Python 3 with pip, make, and **`signoff`**, the sign-off
command that this project is judged by (`signoff help`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list.

You set up a fresh machine and run the IP with two commands:

    make loop     # installs the Python packages, then bench loop at typical: the settling run
                  # with the logic in it, and the model, printing its figures (about 17 minutes)
    make test     # installs the Python packages, then the unit tests and `signoff run` on
                  # signoff/haglo.toml and signoff/sspd.toml, whole, and prints signoff/pending
                  # (what CI runs)

`.ci/run` installs what is missing (make, git, patch, Icarus) and calls `make test`; it needs
`PDK_ROOT` set. While you design:

    make blocks CORNER=slow                                   # bench blocks at one corner
    make check CORNER=slow                                    # the check runs alone (bench loop runs them too)
    make gain CORNER=slow                                     # bench gain: the loop's gain and the model's margin
    make spur CORNER=slow                                     # bench spur at one corner
    make flow                                                 # bench flow: the logic through OpenROAD, its slack
    make standby CORNER=slow                                  # bench standby, outside CI (about 20 minutes a corner)
    make layout                                               # build/gds/sspd.gds (make layout-png: its picture)
    make extract                                              # build/extracted/sspd.spice, which hand runs simulate
    make datasheet                                            # doc/datasheet.md's tables from the last make test
    python3 scripts/reach.py build/runs/blocks_tt/params.json # the references that lock
    python3 bench/sim.py bench/vco.sp --corner tt --out build/runs/vco_tt    # one block bench
    python3 -m model.rows build/runs/blocks_tt/params.json    # the model's rows on a parameter set
    python3 bench/logic.py --params model/params_tt.json                   # bench logic
    make params                                               # rewrite model/params_tt.json
    make crossings JOBS=3                                     # the crossings, doc/crossings.md

## Layout of the repository

- `netlist/` one block a file and haglo.sp, which joins them with estimated wires between them.
- `bench/` the blocks' benches (plain ngspice decks); `blocks.py` (bench blocks) with its part
  modules `parts/` and their decks `blocks_*.sp`; `loop.py` (bench loop) with
  `loop_stimulus.sp`, `loop_held.sp`, `loop_logic.sp` (the logic in d_cosim) with its wrapper
  `cosim/lockrun.sv`, and the settling run's fitted stand-ins `fitted/`; `check.py` (the check
  runs, which bench loop runs); `gain.py` (bench gain); `spur.py` with `spur*.sp` (bench spur;
  `parts/oscillator.py` fits its oscillator); `parts/isf.py` and `parts/noise.py` (the noise
  estimates); `standby.py` with `standby_*.sp` (bench standby, by hand); `sspd_row.sp`
  (signoff/sspd.toml's row); `driver.sp` (bench driver); `cold_start.sp` (row cold_start);
  `logic.py`, `logic_tb/` and `logic_runs.py` (the logic's bench and its ramp and wake runs);
  `loop_dev.sp` with `behavioural/` (the development deck on which the loop was first closed);
  `sim.py` (runs a bench by hand at a corner).
- `veriloga/` the oscillator of bench loop's settling run, bench spur and bench standby
  (Verilog-A, compiled by openvaf into the run folder).
- `layout/` sspd.py, the detector's layout script (klayout.db on the kit's PCells).
- `rtl/` the logic, one module a file, with its clock gate.
- `flow/` the logic's OpenROAD flow: run.py (bench flow), config.mk, haglo_ctrl.sdc and its Tcl;
  haglo/flow_reports.py reads its reports.
- `model/` the edge-by-edge model, one module a loop element, and `rows.py`, its rows; `noise.py`,
  the jitter and phase-noise estimates on the model's loop;
  `linear.py` and `size_filter.py`, the linear loop that sizes the filter; `params_tt.json`,
  the parameter set that bench logic runs on, generated by `make params` (bench blocks at tt).
- `haglo/` measurement code, the ngspice runner and the flow's report reader.
- `signoff/` the locked limits (a byte copy), the configuration (haglo.toml), the drawn
  detector's configuration (sspd.toml), the open items.
- `doc/` datasheet.md (its tables generated by scripts/datasheet.py), design_review.rst,
  failures.md, crossings.md (generated by scripts/crossings.py), the plots.
- `tests/` unit tests; `tests/cases/` inputs written for the tests (a parameter set, the
  crossings' and the flow's reports); `tests/faults/` planted bugs.
- `scripts/` plots.py, crossings.py, datasheet.py, reach.py (the references that lock at 16x on
  a band table), fine_step.py and gain_code.py (design studies by hand).
