# HAGLO datasheet

HAGLO is a 4 GHz forwarded-clock PLL for the transmit side of a die-to-die link, on IHP SG13G2
(sg13_lv devices, cap_cmim, rppd). It multiplies a 243.75 to 256.25 MHz reference by 16 to give
3.9 to 4.1 GHz on a differential CML lane, from 1.2 V (1.14 to 1.26 V) over a junction range of
-40 to 125 C, and keeps its codes through a standby.

Every figure below names its view and its run. **schematic**: transistors with junction areas and
estimated wire loads; **extracted**: the drawn detector `sspd` from its layout (capacitance
only) with the other blocks' schematics, as every bench of the PLL runs it; **model**: the
edge-by-edge model on the figures that bench blocks measured at the same corner; **estimate**:
random jitter and phase noise, from simulated sensitivities (impulse injection in transient)
and device noise (.noise), since ngspice has no periodic noise analysis and its devices are
silent in transient. Random jitter and phase noise are estimates throughout this datasheet.

## Description

- A sub-sampling loop: the reference samples the VCO's tank directly through a sampler and an
  identical dummy (against kickback), and a pump pulsed for two cycles of the VCO's /2 drives a
  second-order rppd/cmim filter. No divider sits in the phase path, so divider noise is not
  multiplied.
- A full-PMOS LC VCO: a cross-coupled pMOS pair with a long pMOS tail behind a gate filter, a
  1 nH differential coil, inversion-mode pMOS varactors, a 5-bit coarse bank and a
  15-unit thermometer fine bank whose units ramp their capacitance over about 2 us.
- A dead-zone frequency-locked helper (CML /2, TSPC /8, tri-state PFD, a pump with a dead zone)
  that sets the ratio and falls silent in lock.
- Logic at a quarter of the reference (rtl/, about 62.5 MHz): start-up sequencer, band search
  by counting, lock and loss-of-lock detection with relock, drift tracking on the fine bank
  from window comparators on vtune, standby that keeps every code, and a register bus.
- A differential CML lane driver with 50 ohm back-termination.

## Block diagram

```
          refin (243.75..256.25 MHz)
            │
         ref_buf ──sample, pulse──► sspd ──► loop_filter ──vtune──► vco + coil ──► vco_buf ──► lane_driver ──► lanep/lanen
            │                        ▲            ▲  ▲                    │              │
            │                        └── tank ────┼──┼────────────────────┘              │
            │ refd                                │  └── fll_pump ◄── pfd ◄── tspc_div8 ◄── cml2cmos ◄── cml_div2
            ▼                                     │        act             ▲                                │
        tspc_div4 ──clk_log──► haglo_ctrl (rtl/) ─┴── codes, iso, preset, gear, fll_en, en, pd              │
                                   ▲   ▲                                     tspc_div4 ◄── fdiv ◄─────────┘
                      lo, hi ◄── win_comp (vtune, vptat)          clk_cnt ──┘
       bias (constant-gm): one current a block; vptat
```

README.md has the detailed diagram with every net between the blocks.

## Ports

The top level, netlist/haglo.sp:

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V), 0 | |
| refin | in | CMOS 0/vdd, 243.75 to 256.25 MHz | reference, from a 50 ohm source in the benches |
| lanep, lanen | out | CML, 434 mVpp differential at tt | lane: 0.2 pF pad, 50 ohm line of 50 ps, 0.3 pF and 100 ohm differential far end |
| en | in | CMOS | 1 = running, 0 = standby (VCO, pumps, driver off; ref_buf's clocks keep running) |
| pd | in | CMOS | 1 = bias powered down (from reset only) |
| cb0..cb4 | in | CMOS | coarse band, binary, cb4 the MSB, 1 = capacitor in (lower f) |
| fb0..fb14 | in | CMOS | fine bank, thermometer, 1 = unit in (lower f) |
| iso, preset, psel0, psel1 | in | CMOS | filter: open the pump side; tie C1 to the ladder tap psel1:psel0 (00 hot, V_lo + m; 01 mid; 10 cold, V_hi - m; 0.439 / 0.577 / 0.698 V at tt, 27 C, from vref) |
| tsel | in | CMOS | win_comp reads vptat (temperature class) in place of vtune |
| gear | in | CMOS | pump x9 and filter R/3.3 to R/3.6, the first 0.5 us after a wake |
| fll_en, act_clr | in | CMOS | FLL pump current on; clear the latched act |
| div_rstn, cnt_rstn, log_rstn | in | CMOS, active low | resets of the /8 (and the PFD), the clk_cnt /4 and the clk_log /4 |
| lo, hi, act | out | CMOS | window comparator flags; FLL activity (latched) |
| clk_cnt, clk_log | out | CMOS, about 62.5 MHz | VCO/64 counter clock; ref/4 logic clock |

The blocks (schematic figures at tt unless stated):

| Block | Ports | Levels and loads |
|---|---|---|
| bias | vdd vss pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp | ib_vco sinks 102 uA at tt, 27 C (62.5 % constant-gm, 37.5 % from a V_GS/R leg that falls with temperature); ib_buf, ib_div, ib_cvt, ib_drv source 50 uA (400 to 630 kohm); ib_ss, ib_fll, ib_cmp source 10 uA (2.4 to 3.4 Mohm); vptat 0.44 / 0.60 / 0.87 V at -40 / 27 / 125 C, about 46 kohm with 150 fF; pd about 20 fF |
| coil | p n ct | tank ends at 0 V DC, 0.43 to 0.47 V peak a side; ct to vss |
| vco | vdd vss outp outn vtune en cb0..cb4 fb0..fb14 ib | tank 0 V DC, 0.45 V peak a side at tt; vtune 0.25 to 0.95 V, f falls as it rises, 0.2 nA leak; loads: coil, vco_buf 28.6 fF a side, sspd about 2 x 8 fF a side; each fine unit's C ramps 10 to 90 % in 1.9 us (1.35 us at fast); en: the tail within 1 % of its current 12 to 14 ns after en rises, 0.17 to 0.28 mA with en low |
| vco_buf | vdd vss inp inn outp outn en ib | CML out, common mode vdd - 0.28 V, 0.30 V peak a side, into cml_div2 (AC-coupled) and lane_driver (25 fF a side) |
| ref_buf | vdd vss refin en clk2g ref refb pulse refd | refin about 6 fF; ref falls (the sampling instant) 144 ps after refin; refb within 3.5 ps; pulse: two clk2g cycles from the first after the sampling edge, ends at least 300 ps before the track edge; refd 125 ps after refin into 8 fF; en = 0 clears the pulse counter, the clocks keep running |
| sspd | vdd vss vcop vcon ref refb pulse gear en out ib | tank load about 8 fF a side (main plus dummy); out 0.25 to 0.95 V; ib 10 uA into a stack at 0.8 to 0.95 V; gear about 10 fF, the x9 legs reach out through drain switches that open before their source switches |
| loop_filter | vdd vss in vtune iso preset psel0 psel1 gear vref | R 8.56 kohm, C1 31.0 pF, C2 2.0 pF at tt; gear = 1 puts 3.14 kohm and a switch across R (R/3.3 to R/3.6 over the corners and temperatures); preset taps 0.600 / 0.788 / 0.954 of vref (psel 00 / 01 / 10), by a 5 uA amplifier on only while preset = 1; vref sees one gate |
| cml_div2 | vdd vss inp inn outp outn en ib | in AC-coupled through 96 fF; out 0.15 to 0.23 V peak a side, common mode 0.87 to 1.07 V; divides 3.4 to 6.5 GHz at every crossing |
| cml2cmos | vdd vss inp inn out en ib | out clk2g, CMOS, duty 47.6 to 50.1 %, into tspc_div8 and ref_buf; up to 2.75 GHz out at ss, 1.14 V, -40 C |
| tspc_div8 | vdd vss clk rstn out | fdiv into the pfd and a tspc_div4, about 15 fF; ripple 243 / 334 / 181 ps at tt / slow / fast |
| pfd | vdd vss ref div up dn rstn | up, dn about 12 fF; rstn low holds both flip-flops clear; t_reset 282 to 576 ps |
| fll_pump | vdd vss up dn en out act act_clr ib | dead zone 1.52 to 2.48 ns (RC timer); up sinks, dn sources 9 to 28 uA; act latched until act_clr |
| tspc_div4 | vdd vss clk rstn out | out about 62.5 MHz, duty 50 %, into kit flip-flop clock pins |
| win_comp | vdd vss vtune vptat tsel en lo hi ib vref | thresholds 0.415 / 0.741 V on vtune at tt, 27 C (-0.85 / -0.93 mV/C, within 2 mV over 1.14..1.26 V) from pMOS V_SG references, and 0.53 / 0.70 V on vptat (tsel = 1), ratios of vdd; vref (V_hi's reference, 0.732 V at tt through 10 kohm) to the filter; inputs see gates only |
| lane_driver | vdd vss inp inn outp outn en ib | input 25 fF a side; lane as above; back 44 ns after en rises |

The logic, rtl/haglo_ctrl.sv (`haglo_ctrl`), beside the analog top level:

| Port | Direction | Width | Use |
|---|---|---|---|
| clk_log | in | 1 | the logic's clock, the analog's clk_log (ref/4) |
| rst_n | in | 1 | asynchronous reset, active low, released through a synchroniser |
| clk_cnt | in | 1 | the counter's clock, the analog's clk_cnt (VCO/64) |
| lo, hi, act | in | 1 each | from win_comp and fll_pump; asynchronous, each through a two-flop synchroniser |
| addr, wdata, we | in | 4, 8, 1 | register bus, synchronous to clk_log |
| rdata | out | 8 | register bus, registered |
| cb, fb | out | 5, 15 | coarse code (binary) and fine bank (thermometer) to the VCO |
| iso, preset, psel0, psel1, tsel, gear, fll_en, act_clr, en, pd | out | 1 each | the analog controls of the same names |
| div_rstn, cnt_rstn, log_rstn | out | 1 each | resets of the /8 with the PFD, the counter's /4 and the logic's /4 |
| locked, band_fail, lost, fine_exhausted, standby | out | 1 each | status pins, as STATUS reads them |

## Register map

The logic (rtl/, `haglo_ctrl`) runs on clk_log = ref/4. Its bus is synchronous to clk_log: a
write happens on a rising edge with `we` = 1; `rdata` is registered, valid one edge after
`addr`.

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CTRL | RW | [0] run, [1] stby (standby request), [2] restart (write 1: back to RESET, reads 0), [3] track (drift tracking), [4] ovr (skip the search: band and fine from CB_OVR and FINE_OVR, no window check) | 0x09 |
| 0x1 | STATUS | RO; bit 3 write 1 to clear | [0] locked, [1] band_fail, [2] lost, [3] fine_exhausted, [4] standby, [6:5] class (0 cold, 1 mid, 2 hot) | 0x20 |
| 0x2 | STATE | RO | [3:0]: 0 RESET, 1 BIAS_WAIT, 2 TEMP_CLASS, 3 BAND_SEARCH, 4 ACQUIRE, 5 REPHASE, 6 LOCK_CHECK, 7 LOCKED, 8 STANDBY, 9 WAKE, 10 BAND_FAIL, 11 LOST | 0 |
| 0x3 | CB | RO | [4:0] coarse code | 16 |
| 0x4 | FINE | RO | [3:0] fine units in; at the temperature class the class's start code, parameters FINE_COLD / FINE_MID / FINE_HOT of haglo_ctrl (14 / 14 / 6) | 7 |
| 0x5 | COUNT_LO | RO | last count [7:0] | 0 |
| 0x6 | COUNT_HI | RO | [3:0] last count [11:8] | 0 |
| 0x7 | CB_OVR | RW | [4:0] | 16 |
| 0x8 | FINE_OVR | RW | [3:0] | 7 |
| 0x9 | WIN_MIN | RW | [4:0] lowest band accepted | parameter WIN_MIN of haglo_ctrl (9) |
| 0xA | WIN_MAX | RW | [4:0] highest band accepted | parameter WIN_MAX of haglo_ctrl (20) |
| 0xB | BAND_TOL | RW | [7:0] largest \|count - 1024\| accepted at the band kept after the class's band choice | 12 |
| 0xC | SPACING | RW | [7:0] least time between fine steps, in units of 64 clk_log cycles | 8 (8.2 us at 250 MHz) |
| 0xD | RELOCKS | RO | [7:0] relocks since RESET (a restart or run = 0 clears it), held at 255 | 0 |
| 0xE to 0xF | | RO | 0 | 0 |

In LOCKED the logic counts every 256 clk_log cycles and watches `act`. A count off by more than 2
is LOST. A repeated `act` (two within 1024 clk_log cycles) with the count still within 2 means
that slips have walked the /8's edge past the helper's dead zone while the frequency is right;
left alone, the helper would pump every reference cycle against the detector. The logic then
relocks: it goes back to ACQUIRE (the helper's current on for at least 2 us, until a count is on
target), then re-phases the /8 as after an acquisition (REPHASE: FLL current off, `div_rstn` held
and released on a reference edge, `act_clr` after the first paired edges, `act` ignored for two
clk_log cycles) and watches again (LOCK_CHECK: no `act` for 4096 reference cycles and two counts
within 1). RELOCKS counts each relock. A relock whose check fails tries again through ACQUIRE;
after RETRIES (parameter of haglo_ctrl, 4) failed checks it ends in LOST, as an acquisition does.
A single `act` in LOCKED is cleared and changes nothing. After a reference step of 1.5 MHz
(24 MHz at the VCO) at tt the loop relocks once and is LOCKED again (logic.relock_us under "Other
figures"), and the helper stays silent after it: no `act` and no PFD pulse past the dead zone for
the 100 us watched (bench logic's case relock_ref_step, model).

BAND_FAIL and LOST hold until a restart or run = 0; a standby request is taken only in LOCKED.

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply vdd | 1.14 | 1.2 | 1.26 | V | one supply for every block |
| Junction temperature | -40 | 27 | 125 | C | |
| Reference frequency | 243.75 | 250 | 256.25 | MHz | CMOS 0/vdd edges; the benches drive it from 50 ohm with 60 ps edges |
| Output frequency | 3.9 | 4.0 | 4.1 | GHz | 16 x the reference |
| Lane load | | | | | 0.2 pF pad a side, 50 ohm line of 50 ps, 0.3 pF a side and 100 ohm differential far end |
| Logic clock clk_log | | 62.5 | 64.06 | MHz | reference / 4 |

The corners of every row: **tt** (tt transistors, typical passives, 1.2 V, 27 C), **slow** (ss,
wcs passives, 1.14 V, 125 C), **fast** (ff, bcs passives, 1.26 V, -40 C). Bench blocks measures
every block at the corner's process and supply at -40, 27 and 125 C, and the model's rows take
the worst over those temperatures.

## Characteristics

Generated by scripts/datasheet.py (`make datasheet`) from the figures of the last `signoff run`
(`make test`): here, the clean-clone sign-off run of commit 97bda37 (`bash .ci/run` in a new clone with an
empty HOME, on eight cores; SIGNOFF PASS). Min and max are over
the corners and, for the driver's row, its sixteen mismatch samples a corner; typ is tt (the mean
of its samples for the driver). A row measured at one corner shows that corner's figure under typ.
Stretch rows are printed and gate nothing.

<!-- generated: rows -->
| Row | What | Limit | Min | Typ | Max | Unit | View | Run |
|---|---|---|---|---|---|---|---|---|
| range_low | lowest frequency reached, worst of -40, 27 and 125 C | <= 3.9 | 3.509 | 3.585 | 3.655 | GHz | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| range_high | highest frequency reached, worst of -40, 27 and 125 C | >= 4.1 | 4.493 | 4.497 | 4.497 | GHz | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| band_overlap | least overlap of adjacent coarse bands, as a share of the step | >= 0.3 | 0.6081 | 0.6646 | 0.6646 |  | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| bandwidth_low | least closed-loop bandwidth | >= 2.5 | 2.969 | 3.188 | 3.223 | MHz | model | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| bandwidth_high | greatest closed-loop bandwidth | <= 6 | 4.805 | 4.805 | 5.368 | MHz | model | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| phase_margin | least phase margin | >= 50 | 55.25 | 57.51 | 57.92 | deg | model | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| ramp_slips | cycle slips through the -40 to 125 C ramp at 20 C per ms | <= 0 | 0 | 0 | 0 |  | model | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| ramp_error | peak phase error through the ramp, fine-bank steps included | <= 20 | 4.205 | 4.205 | 5.560 | ps | model | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| wake_error | phase error 1 us after wake, worst case | <= 5 | 1.974 | 1.974 | 4.376 | ps | model | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| jitter | integrated random jitter, 10 kHz to 100 MHz | <= 1.5 | 0.1570 | 0.1570 | 0.1643 | ps | estimate | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| jitter_stretch | stretch jitter (stretch; gates nothing) | <= 1.3 | 0.1570 | 0.1570 | 0.1643 | ps | estimate | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| spur | reference spur | <= -42 | -80.17 | -75.89 | -72.32 | dBc | extracted detector and pump, fitted oscillator | `signoff run signoff/haglo.toml`, bench spur (python3 bench/spur.py) |
| spur_stretch | stretch reference spur (stretch; gates nothing) | <= -45 | -80.17 | -75.89 | -72.32 | dBc | extracted detector and pump, fitted oscillator | `signoff run signoff/haglo.toml`, bench spur (python3 bench/spur.py) |
| duty | duty cycle at the driver's differential crossing, every mismatch sample | 46 to 54 | 49.52 | 50.00 | 50.34 | % | schematic | `signoff run signoff/haglo.toml`, bench driver (deck bench/driver.sp) |
| power | power of the whole IP in lock | <= 36 |  | 27.02 |  | mW | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| lock_typical | peak-to-peak phase error over the last 16 reference cycles | <= 1 |  | 0.2185 |  | ps | extracted detector, VCO and dividers fitted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| lock_typical_ratio | VCO cycles per reference cycle over the last 16 reference cycles | 15.999 to 16.001 |  | 16.00 |  |  | extracted detector, VCO and dividers fitted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| lock_typical_start | phase error at the first reference edge of the lock run | >= 20 |  | 71.17 |  | ps | extracted detector, VCO and dividers fitted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| lock | peak-to-peak phase error over the last 16 reference cycles | <= 1 | 0.1771 | 0.2185 | 0.2781 | ps | extracted detector, VCO and dividers fitted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| lock_ratio | VCO cycles per reference cycle over the last 16 reference cycles | 15.999 to 16.001 | 16.00 | 16.00 | 16 |  | extracted detector, VCO and dividers fitted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| lock_start | phase error at the first reference edge of the lock run | >= 20 | 60.94 | 71.17 | 83.20 | ps | extracted detector, VCO and dividers fitted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| model_agreement | largest difference of the phase-step responses, share of the step | <= 20 | 5.001 | 7.122 | 10.99 | % | model against extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| logic_failures | failed checks outside the listed misses | <= 0 |  | 0 |  |  | RTL in Icarus around the model | `signoff run signoff/haglo.toml`, bench logic (python3 bench/logic.py) |
| logic_cases | cases run | >= 8 |  | 27 |  |  | RTL in Icarus around the model | `signoff run signoff/haglo.toml`, bench logic (python3 bench/logic.py) |
| logic_reset | outputs unknown after reset | <= 0 |  | 0 |  |  | RTL in Icarus around the model | `signoff run signoff/haglo.toml`, bench logic (python3 bench/logic.py) |
| slack_setup_slow | setup slack at the slow corner | >= 0 |  | 2.540 |  | ns | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| slack_hold_slow | hold slack at the slow corner | >= 0 |  | 0.3208 |  | ns | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| slack_setup_fast | setup slack at the fast corner | >= 0 |  | 2.814 |  | ns | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| slack_hold_fast | hold slack at the fast corner | >= 0 |  | 0.09920 |  | ns | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| slack_derate | on-chip derate applied to the slack above | >= 5 |  | 5 |  | % | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| route_violations | router and antenna violations | <= 0 |  | 0 |  |  | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| cold_start | the whole PLL's operating point and its VCO started, free-running in band 16 | >= 3.4 |  | 3.910 (slow) |  | GHz | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench cold_start (deck bench/cold_start.sp) |
| check_count | the whole PLL started in lock, two runs of ten reference cycles (early and late phase); reference cycles without exactly 16 VCO cycles | <= 0 | 0 | 0 | 0 | cycles | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| check_correction | the same two check runs; 1 when the late run less the early run moves both C1's node and vtune's mean the way that pulls the phase toward the lock phase | >= 1 | 1 | 1 | 1 |  | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| logic_locked | bench loop's settling run with haglo_ctrl (rtl/) in ngspice's d_cosim driving fll_en and act_clr, started at acquisition on the bench's band, its lock check scaled to counts of 2 clk_log cycles (bench/cosim/lockrun.sv); 1 when its lock flag rose and held to the run's end | >= 1 | 1 | 1 | 1 |  | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| gain_margin | least phase margin over the window in the band nearest 4 GHz at the corner's temperature, on that bench's filter, detector and K_vco | >= 50 |  | 58.40 |  | deg | model | `signoff run signoff/haglo.toml`, bench gain (python3 bench/gain.py) |
| va_f_fit | the largest frequency error over vtune 0.25..0.95 V in the band in use | <= 0.2 | 0.01585 | 0.01585 | 0.01708 | % | extracted detector and pump, fitted oscillator | `signoff run signoff/haglo.toml`, bench spur (python3 bench/spur.py) |
| va_kvco_fit | the largest K_vco error over vtune 0.25..0.95 V in the band in use | <= 5 | 0.7781 | 0.7781 | 1.543 | % | extracted detector and pump, fitted oscillator | `signoff run signoff/haglo.toml`, bench spur (python3 bench/spur.py) |
| kpd | the pump's mean current against the sampled phase at the lock phase, gear 0 | 1.6 to 2.5 | 1.797 | 2.051 | 2.242 | uA/rad | extracted | `signoff run signoff/sspd.toml`, bench sspd_row (deck bench/sspd_row.sp) |
<!-- end generated -->

## Plots

![Tuning curves](tuning_curves.png)

Tuning curves: the VCO on its real loads and bias at tt, 27 C, fine code 7 (each point a run of
bench/blocks_vco_point.sp; schematic, the detector's sampler extracted), the window comparators'
thresholds at 27 C shaded; made by scripts/plots.py (`make plots`), its footer names the run.

![Lock transient](lock_transient.png)

Lock transient: bench loop's settling run at tt (extracted detector, VCO and dividers fitted)
with the model's trajectory from the same start, made by scripts/plots.py.

![Phase noise by source](phase_noise.png)

Phase noise by source: an estimate, bench blocks' noise part at tt, made by scripts/plots.py.

![VCO start after a wake](vco_start.png)

The VCO's start after a wake: bench blocks' start part at tt (schematic).

![The detector's layout](sspd_layout.png)

The detector, its dummy and the pump as drawn (layout/sspd.py, `make layout-png`).

## Other figures

Figures of the same run that no row reads (scripts/datasheet.py, from each bench's log).

<!-- generated: figures -->
| Figure | What | tt | slow | fast | Unit | View | Run |
|---|---|---|---|---|---|---|---|
| loop.kvco_mhz_per_v | K_vco at the lock point, band in use | -161.2 | -156.1 | -167.2 | MHz/V | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| loop.band | coarse band in use at 4 GHz | 14 | 12 | 16 |  | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| loop.vtune_lock_v | vtune at lock | 0.6679 | 0.6554 | 0.6041 | V | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| blocks.pm_geared_min_deg | least phase margin while geared (design target >= 40) | 50.38 | 43.36 | 51.10 | deg | model | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| blocks.bw_geared_max_mhz | greatest bandwidth while geared | 16.48 | 18.26 | 16.86 | MHz | model | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| blocks.room_min_mhz_3g9 | least room left to the fine bank's end through the ramp, 3.9 GHz | 2.653 | 7.355 | 2.609 | MHz | model with the logic in Icarus | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| blocks.pn_1mhz_dbc | VCO phase noise at 1 MHz, worst of -40/27/125 C | -115.3 | -116.4 | -114.1 | dBc/Hz | estimate | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| blocks.jitter_vco_ps | jitter from the VCO | 0.09431 | 0.09173 | 0.1012 | ps | estimate | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| blocks.jitter_filter_r_ps | jitter from the filter's R | 0.07120 | 0.08293 | 0.06473 | ps | estimate | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| blocks.jitter_sampler_ps | jitter from the sampler | 0.02732 | 0.03131 | 0.02880 | ps | estimate | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| blocks.jitter_pump_ps | jitter from the pump | 0.07155 | 0.07971 | 0.06731 | ps | estimate | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| blocks.jitter_ref_buf_ps | jitter from ref_buf | 0.003040 | 0.002836 | 0.003334 | ps | estimate | `signoff run signoff/haglo.toml`, bench blocks (python3 bench/blocks.py) |
| loop.check_power_mw | power in lock, the check run on transistors | 26.96 | 26.20 | 28.15 | mW | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| loop.check_ratio | VCO cycles a reference cycle, the check runs | 16.00 | 16.00 | 16.00 |  | schematic, detector extracted | `signoff run signoff/haglo.toml`, bench loop (python3 bench/loop.py) |
| spur.vtune_ripple_mv | vtune ripple in lock | 1.169 | 1.111 | 1.254 | mV | extracted detector and pump, fitted oscillator | `signoff run signoff/haglo.toml`, bench spur (python3 bench/spur.py) |
| logic.cold_lock_us | cold lock, reset to LOCKED, worst of the three classes | 150.7 |  |  | us | RTL in Icarus around the model | `signoff run signoff/haglo.toml`, bench logic (python3 bench/logic.py) |
| logic.relock_us | relock after a 1.5 MHz reference step, to LOCKED | 23.49 |  |  | us | RTL in Icarus around the model | `signoff run signoff/haglo.toml`, bench logic (python3 bench/logic.py) |
| logic.restart_lock_us | after LOST, a restart from the bus to LOCKED | 152.6 |  |  | us | RTL in Icarus around the model | `signoff run signoff/haglo.toml`, bench logic (python3 bench/logic.py) |
| logic.wake_lock_us | wake from 500 us of standby to LOCKED | 17.13 |  |  | us | RTL in Icarus around the model | `signoff run signoff/haglo.toml`, bench logic (python3 bench/logic.py) |
| logic.wake_pe_ps | phase error 1 to 2 us after that wake | 0.3200 |  |  | ps | RTL in Icarus around the model | `signoff run signoff/haglo.toml`, bench logic (python3 bench/logic.py) |
| logic.wake_far_lock_us | wake 30 MHz off (slept 100 us at 125 C) to LOCKED | 25.69 |  |  | us | RTL in Icarus around the model | `signoff run signoff/haglo.toml`, bench logic (python3 bench/logic.py) |
| flow.running_power_mw | the logic's power running: both clocks at 62.5 MHz, inputs 0.1 toggles a cycle, typical | 1.380 |  |  | mW | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| flow.standby_power_mw | the logic's power in STANDBY: clk_log at 62.5 MHz, its gate held off, clk_cnt stopped, inputs idle, typical | 0.3210 |  |  | mW | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| flow.cells | the routed logic's cells (fill and tap cells left out) | 1872 |  |  |  | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| flow.core_area_um2 | the routed logic's core area | 45520 |  |  | um2 | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
| flow.gate_hold_slack_ns | the clock gate's clock-gating hold slack, worst of slow and fast | 0.2804 |  |  | ns | routed logic (OpenROAD, kit Liberty) | `signoff run signoff/haglo.toml`, bench flow (python3 flow/run.py) |
<!-- end generated -->

## Standby, wake and relock

You put the PLL in standby by writing CTRL with stby = 1 while it is LOCKED: `iso` opens before
the pumps stop, then the VCO, the pumps and the lane driver turn off (`en` low); the bias,
ref_buf, the window comparators' references, the clk_log /4 and the logic's always-on part keep
running, and every code (band, fine code, class, window) keeps its value. Clearing stby wakes it:
the VCO restarts, the pump side joins 64 ns later (PUMP_CYC) with the gear for 0.5 us (GEAR_CYC),
then the logic re-phases the /8 and watches for `act` as after an acquisition.

The figures below are by hand, outside CI (bench standby, `make standby CORNER=c`,
`python3 bench/standby.py --corner C --out DIR`; the whole IP as transistors, the detector
extracted), at 125 C unless stated:

| Figure | tt | slow | fast | Plan | View |
|---|---|---|---|---|---|
| Standby power of the analog IP, worst of -40 / 27 / 125 C (mW) | 1.102 | 0.817 | 1.483 | 1.5 with the logic | schematic, detector extracted |
| at -40 / 27 / 125 C (mW) | 0.947 / 0.987 / 1.102 | 0.698 / 0.733 / 0.817 | 1.261 / 1.310 / 1.483 | | |
| The logic's standby power (mW, an estimate at typical; 1.38 running) | 0.321 | | | | routed logic, OpenSTA (bench flow, by hand) |
| Analog IP and logic together (mW) | 1.42 | 1.14 | 1.80 | 1.5 | the two above added |
| vtune's leakage at the lock voltage (nA) | 0.26 | 0.01 | 1.26 | 0.5 | schematic, detector extracted |
| vtune's droop in 500 us at the lock voltage (mV / MHz) | 3.9 / 0.60 | 0.16 / 0.03 | 21.2 / 3.06 | 8 / 1.2 | same |
| the same from vtune 0.95 V (mV / MHz) | 27.1 / 1.97 | 7.5 / 0.62 | 97.4 / 5.87 | | same |
| Wake from 500 us at 125 C into 115 C (2.45 / 1.21 / 4.81 MHz off at the start): error at 1 us against the loop's own lock point (ps) | 0.01 | 0.00 | 0.10 | 5 | fitted oscillator; detector (extracted), pumps, filter as transistors |
| the same run's lock point against the alignment's zero crossing (ps) | -4.73 | -0.31 | -2.28 | | same |
| the model from the same start, error at 1 us (ps) | 0.60 | 0.50 | 0.50 | | model |

Most of vtune's leakage when hot is the varactors' gate current (their gates on the tank at 0 V,
their wells on vtune), so it grows with vtune; bench blocks' filter part measures it with the VCO
on vtune at 0.25, 0.6 and 0.95 V and the model's wake row holds vtune under that table. At fast
the droop from the lock voltage misses the plan's 8 mV (listed, standby_droop); the model's wake
row still holds with it (row wake_error above). In STANDBY a clock gate (rtl/haglo_clkgate.sv: a latch open while clk_log is low, and an AND)
stops 136 of the logic's flip-flops (the counter's clk_log side, drift tracking, the sequencer's
other registers and its registered outputs) once the logic has parked; the register bus, the
reset and input synchronisers, the state register and `parked` (62 flip-flops) stay on clk_log,
and the counter's clk_cnt side stops with the VCO. The gate opens on the edge that leaves
STANDBY, so every code and register keeps its value, cycle for cycle (bench logic's
standby_500us). At fast the analog IP and the logic together miss the plan's 1.5 mW (listed,
standby_power). The standby power of the analog IP includes the
VCO's own 0.17 to 0.28 mA with `en` low (its bias diode keeps the tail's gate at its running
level, so that the tail is within 1 % of its current 12 to 14 ns after `en` rises).

![Wake on transistors against the model](standby_wake_tt.png)

The wake run at tt (bench standby's wake part, made by scripts/plots.py): the transistors pull in
from the model's worst restart phase and settle by about 300 ns; the model from the same start
wraps to the other side of the period and pulls in from there.

Lock, relock and wake times of the logic around the model (bench logic in CI, RTL in Icarus):
the cold lock from reset to LOCKED, the relock after a 1.5 MHz reference step, the lock after a
restart from LOST and the lock after a wake are under "Other figures" (logic.*). The lock flag on
transistors: row logic_locked (bench loop's settling run with the logic in d_cosim, started at
acquisition with its lock check scaled; see README, Results).

## Reference range and the residual outside it

The reset code window, 9 to 20, holds every band that the search can keep for 3.9 to 4.1 GHz at
tt, slow and fast, at -40, 27 and 125 C and at each class's edges (bench logic's code_window on
bench blocks' band tables, by hand). You narrow it at test: with the die at its test
temperature, apply 256.25 MHz and let the logic lock, read CB (B_hi); restart, apply 243.75 MHz,
lock, read CB (B_lo); then write WIN_MIN = B_hi - d_lo and WIN_MAX = B_lo + d_hi, where d_lo and
d_hi are how far the bands kept at 4.1 and 3.9 GHz move over -40 to 125 C in bench blocks' band
table (bench logic's window_set_at_test).

The logic's count sees only the ratio f_vco / f_ref. So band search accepts any reference whose
16x a band inside the code window reaches with vtune inside the comparators' window at the
class's fine start code, and such a reference locks, at exactly 16x: the residual outside
243.75 to 256.25 MHz is not flagged. The references that lock, from each corner's band tables
of the sign-off run at -40, 27 and 125 C and each class's edges
(`python3 scripts/reach.py build/signoff/haglo/spec/blocks/C/params.json`, by hand, on the
parameter sets that bench blocks wrote in the clean-clone sign-off run of commit 3ec3729,
before the gear's resistor changed, which does not move the band tables):

| Corner | Reset window | Reach with it | Window set at test | Reach with it |
|---|---|---|---|---|
| tt | 9..20 | 239.00 to 261.25 MHz | 10..18 | 242.25 to 259.25 MHz |
| slow | 9..20 | 235.25 to 258.75 MHz | 9..16 | 242.00 to 258.75 MHz |
| fast | 9..20 | 242.25 to 263.00 MHz | 12..20 | 242.25 to 257.50 MHz |

By analysis, the residual is bounded as follows.

- Its size: with the reset window a reference up to 8.5 MHz below the range (slow) or 6.75 MHz
  above it (fast) locks; with the window set at test, up to 1.75 MHz below and 3.0 MHz above.
  A coarse step is about 28 MHz at the VCO, 1.75 MHz of reference; the window set at test keeps
  the bands that 3.9 and 4.1 GHz need from -40 to 125 C, so the vtune window of the end bands
  and their drift over temperature make up what remains.
- What a reference in the residual gets: a lock at 16x on a band inside the window, with the
  loop of that band (its K_vco and the detector's K_pd, which the rows judge over every lock
  point in the window). Its temperature room is not established: the class's start code and
  preset tap were chosen for the range, so such a lock point may start nearer a window end, and
  no ramp run starts from a reference in the residual (not run).
- What it never gets: a harmonic lock (15x or 17x; bench logic's cases harmonic_15x and
  harmonic_17x end in LOST) or a slipping lock (slip_2mhz ends after its lock checks). A
  reference beyond the reach ends band search in BAND_FAIL with the loop open (cases ref_200mhz,
  ref_238mhz, ref_262mhz, ref_300mhz, and ref_239m75_test_window and ref_260m25_test_window with
  the window set at test). With the reset window, 239.75 and 260.25 MHz lock at tt: listed
  misses ref_239m75_reset_window and ref_260m25_reset_window of bench logic.

signoff/pending keeps the residual listed (out_of_range_residual), as the plan asks.

## At the crossings

Each block's shortest bench ran once, outside CI, at the four crossings that the specification's
ranges allow (doc/crossings.md, generated by scripts/crossings.py, `make crossings`): A (ss, typ
passives, 1.14 V, -40 C), B (ff, typ, 1.14 V, 125 C), C (ss, bcs, 1.14 V, 125 C) and D (ff, wcs,
1.26 V, -40 C). Of 80 runs, 63 passed, 13 failed and 4 were not run; every failure and the runs
not made are listed in signoff/pending (rows crossing_*, crossing_not_run), with the figure
that missed. The whole PLL's cold start at ss, 1.14 V, -40 C (crossing A) is a row of the
sign-off run (cold_start, above).

## Budgets

| Block | Current or power at tt | Devices | Other figures |
|---|---|---|---|
| bias | 0.50 mW | 36 MOS | |
| vco | 7.25 mA (0.21 mA with en = 0) | 59 MOS | start-up gm R_p/2 >= 3.18 (slow, bench vco); band step about 28 MHz; fine unit about 1 MHz |
| coil | | | L_diff 1.00 nH; Q_diff 10 at 4 GHz and 27 C (7.4 at 125 C, series R tc1 3.53e-3/K, the kit's aluminium figure) |
| vco_buf | 1.95 mA | 5 MOS | |
| ref_buf + sspd | about 0.54 mW (241 + about 207 uA; the steering's buffer adds about 17 uA) | 20 MOS + 5 kit cells; 61 MOS | |
| loop_filter | ladder and its amplifier only while preset = 1 | 30 MOS | |
| cml_div2 | 2.0 mA | 16 MOS | |
| cml2cmos | 0.36 mA | 11 MOS | |
| tspc_div8 | 0.053 mA | 34 MOS | |
| pfd, fll_pump | | 10 MOS + 2 kit flip-flops; 33 MOS | |
| tspc_div4 (two) | 3.7 uA each | 22 MOS each | |
| win_comp | 28.4 uA (10.0 uA with en = 0: the references stay on for the preset taps) | 42 MOS | |
| lane_driver | 10.6 mA (12.7 mW) | 11 MOS | |
