HAGLO closed loop, development deck: each block behavioural or transistors, one line each
* Run by hand: python3 bench/sim.py bench/loop_dev.sp --corner tt --out build/runs/loop_dev --raw
* (ngspice measures nothing in batch with a raw file: read loop_dev.raw, e.g. with bench/loop.py --raw)
* Swap a block by pointing its line at netlist/ in place of behavioural/. Sign-off never runs
* this deck; its bench `loop` simulates every block as transistors (bench/loop.py).
.include behavioural/bias.sp
.include behavioural/coil.sp
.include behavioural/vco.sp
.include behavioural/vco_buf.sp
.include behavioural/ref_buf.sp
.include behavioural/sspd.sp
.include behavioural/loop_filter.sp
.include behavioural/cml_div2.sp
.include behavioural/cml2cmos.sp
.include behavioural/tspc_div8.sp
.include behavioural/pfd.sp
.include behavioural/fll_pump.sp
.include behavioural/tspc_div4.sp
.include behavioural/win_comp.sp
.include behavioural/lane_driver.sp
.include ../netlist/haglo.sp
.include loop_stimulus.sp
.include loop_held.sp
.param tstop=400n tref=6.03n
.end
