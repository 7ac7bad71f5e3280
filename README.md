# HAGLO

HAGLO is a 4 GHz forwarded-clock PLL for the transmit side of a die-to-die link on IHP SG13G2:
it multiplies a 243.75 to 256.25 MHz reference by 16 to give 3.9 to 4.1 GHz on a differential
CML lane, from 1.2 V (1.14 to 1.26 V) over -40 to 125 C. It is a sub-sampling PLL: the reference
samples a full-PMOS LC VCO directly (with a dummy sampler against kickback) and a pulsed
transconductance pump drives a second-order filter; a dead-zone frequency-locked helper (CML
/2, TSPC /8, tri-state PFD of kit flip-flops, dead-zone pump) sets the ratio and falls silent in
lock. Band search, drift tracking and a standby that keeps its codes belong to the logic, which
is not written yet. Every analog block is a hand-written ngspice subcircuit on the kit's
sg13_lv devices, cap_cmim and rppd (netlist/), with its shortest bench (bench/).

This is the first cut: the whole loop in transistors, locked at the typical corner. What is not
built yet is listed in [signoff/pending](signoff/pending), which CI prints.

## Block diagram

```
 refin ─► ref_buf ──ref,refb,pulse──► sspd (sampler + dummy + pulsed gm pump) ───────────────┐ icp
             │ refd                      ▲ tankp/tankn (own coupling caps)                  ▼
             ├──────────► pfd ◄── tspc_div8 ◄── cml2cmos ◄── cml_div2 ◄──┐           loop_filter ── vtune ──► vco ─┬─ tank
             │           up│dn   fdiv (250 MHz)   │                      │    ▲ iso, preset, psel       ▲       │    │
             │             ▼                      ▼                      │    │                         │     coil   │
             │         fll_pump (dead zone) ── icp ┘  tspc_div4 (clk_cnt) └── vco_buf ◄──────────────────┼────────────┤
             │             │ act (latched; act_clr)                          │ ──► lane_driver ─► lanep/lanen
             └► tspc_div4 (clk_log) ─► logic (not built) ◄── lo, hi ◄── win_comp ◄── vtune / vptat
 bias (constant-gm, start-up leg) ──► one current a consumer; vptat ──► win_comp
```

netlist/haglo.sp joins the blocks (ports and inner nets are listed in its header).

## Results

Each figure names the run that made it and its view: **schematic** (transistors with junction
areas and estimated wire loads), **model**, or **extracted**. Rows are the locked rows of
signoff/haglo.limits.toml; a row that is not met, or not yet run, says so.

| Row (locked limit) | Figure | Run | View |
|---|---|---|---|
| lock_typical: settled p-p <= 1.0 ps, tt | **0.067 ps** | signoff run, bench loop at tt (`python3 bench/loop.py --corner tt` by hand: 600 ns, gear 300 ns) | schematic |
| lock_typical_ratio: 15.999..16.001, tt | **16.0000** | same run | schematic |
| lock_typical_start: start error >= 20 ps, tt | **62.1 ps** | same run | schematic |
| lock (every corner) | tt 0.067, slow 0.303, fast 0.256 ps | signoff run, bench loop at tt, slow, fast | schematic |
| lock_ratio (every corner) | tt 16.0000, slow 15.9999, fast 15.9999 | same runs | schematic |
| lock_start (every corner) | tt 62.1, slow 86.4, fast 60.6 ps | same runs | schematic |
| power: <= 36 mW, tt | **26.1 mW** (in lock, last 16 cycles) | bench loop, tt | schematic |
| duty: 46..54 %, 16 mismatch samples at tt, slow, fast | **49.61 to 50.42 %** over the 48 samples | signoff run, bench driver (its fixed-seed samples) | schematic |
| range_low: <= 3.9 GHz | not run by its bench (blocks, pending) | - | - |
| range_high: >= 4.1 GHz | not run by its bench (blocks, pending) | - | - |
| band_overlap: >= 0.3 step | not run by its bench (blocks, pending) | - | - |
| bandwidth_low, bandwidth_high: 2.5..6 MHz | not run (model pending). The linear loop (model/linear.py) on the blocks' bench gains gives tt 3.8, slow 1.9, fast 5.2 MHz: slow would miss 2.5 MHz (the sspd's K_pd spread, open) | model/linear.py with K_pd from bench sspd and K_vco from bench vco / loop | model (linear only) |
| phase_margin: >= 50 deg | not run (model pending); the linear loop gives 57 to 61 deg | same | model (linear only) |
| ramp_slips, ramp_error | not run (model pending) | - | - |
| wake_error | not run (model pending) | - | - |
| jitter (and stretch) | not run (noise estimates pending) | - | - |
| spur (and stretch) | not run (layout and spur bench pending) | - | - |
| model_agreement | not run (model pending) | - | - |
| logic_failures, logic_cases, logic_reset | not run (logic pending) | - | - |
| slack_*, slack_derate, route_violations | not run (OpenROAD flow pending) | - | - |

Also from bench loop at tt (schematic): no FLL pump pulse in the settled window (R5) nor in the
whole run; CPU 1253 s at tt, 1252 s at slow, 1414 s at fast for the whole bench (band search, lock
voltage, alignment and the 600 ns lock run), one ngspice thread (R8); bands 15 / 12 / 18, lock
vtune 0.635 / 0.600 / 0.694 V. At fast one FLL pump pulse fell in the first, geared part of the
run and none in the settled window. The lock figures above are signoff run's of bench loop at the three corners on a clean
clone (the same as the bench run by hand with `--corner`, which is deterministic).

Figures of the blocks' own benches (schematic, typical unless stated; `python3 bench/sim.py
bench/NAME.sp --corner C --out DIR`): VCO 3.57 to 4.55 GHz over the 32 bands at tt (3.47 to
4.47 slow, 3.67 to 4.61 fast), band step 28.5 MHz, K_vco 164 MHz/V in the 4 GHz band, fine unit
0.99 MHz (static, bench vco), 7.4 mA, tank coefficient -0.08 MHz/C; f(t) through one fine-unit
switch (R7, bench/vco_fine_step.sp and scripts/fine_step.py, tt): -1.23 MHz over 10..90 % in
1.33 us (this step also holds the other units' wells settling after the start);
detector gain K_pd 2.45 uA/rad (1.22 slow, 2.97 fast: outside the plan's +-35 %, open), gear
x3.6; dead zone 1.79 ns (1.95 slow, 1.57 fast), FLL pump 15 uA, t_reset 0.38 ns; vptat 0.443 /
0.598 / 0.871 V at -40 / 27 / 125 C; lane driver 10.6 mA, 434 mVpp, crossing 7.6 V/ns.

![Lock transient](doc/lock_transient.png)
![Tuning curves](doc/tuning_curves.png)

Both PNGs are made by scripts/plots.py (it says so in their footers) from the runs named there.

## Running it

The project needs, on the machine: ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`
(`ihp-sg13g2`), Python 3 with pip, make, and **`signoff`**, the sign-off command that this
project is judged by (`signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

    make loop     # installs the Python packages, then the closed loop at typical, every block as
                  # transistors, printing its figures (about 21 minutes on one core)
    make test     # installs the Python packages, then the unit tests and `signoff run
                  # signoff/haglo.toml`, whole, and prints signoff/pending (what CI runs)

`.ci/run` calls `make test`. One block bench at one corner, while designing:

    python3 bench/sim.py bench/vco.sp --corner tt --out /tmp/vco_tt

## Layout of the repository

- `netlist/` one block a file (bias, coil, vco, vco_buf, ref_buf, sspd, loop_filter, cml_div2,
  cml2cmos, tspc_div8, pfd, fll_pump, tspc_div4, win_comp, lane_driver) and haglo.sp, which
  joins them.
- `bench/` the blocks' benches (plain ngspice decks), `loop.py` (bench `loop`),
  `loop_stimulus.sp` (what surrounds the PLL in the loop runs), `driver.sp` (bench `driver`),
  `loop_dev.sp` with `behavioural/` (the development deck on which the loop was first closed),
  and `sim.py` (runs a bench by hand at a corner).
- `haglo/` measurement code (crossings, phase error, ratio, duty, power) and the ngspice runner.
- `model/` the linear loop that sized the filter; the edge-by-edge model is not written yet.
- `signoff/` the locked limits (a byte copy), the configuration, the open items.
- `doc/` design_review.rst (the review's findings and what covers each), failures.md (each
  design failure, its cause and fix), the plots.
- `tests/` unit tests of the measurement code and the loop sizing; `tests/faults/` planted bugs.
