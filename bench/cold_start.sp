HAGLO whole PLL: operating point and first nanoseconds, VCO started
* The whole deck as bench/loop.py runs it, free-running (pump side isolated), band 16 at the
* mid tap (0.684 V at ss, 1.14 V, -40 C, from bench/loop_filter.sp there): its operating point,
* then 12 ns with the tank kicked. Figure: the VCO's frequency over rising crossings 10 to 30.
.include ../netlist/bias.sp
.include ../netlist/coil.sp
.include ../netlist/vco.sp
.include ../netlist/vco_buf.sp
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp
.include ../netlist/loop_filter.sp
.include ../netlist/cml_div2.sp
.include ../netlist/cml2cmos.sp
.include ../netlist/tspc_div8.sp
.include ../netlist/pfd.sp
.include ../netlist/fll_pump.sp
.include ../netlist/tspc_div4.sp
.include ../netlist/win_comp.sp
.include ../netlist/lane_driver.sp
.include ../netlist/haglo.sp
.include loop_stimulus.sp
.include loop_held.sp
.param tstop=12n isov={vdd} vt0=0.684 cb4v={vdd}
.meas tran t_rise10_s when v(xhaglo.tankp)=v(xhaglo.tankn) rise=10
.meas tran t_rise30_s when v(xhaglo.tankp)=v(xhaglo.tankn) rise=30
.meas tran f_vco_ghz param='20/(t_rise30_s-t_rise10_s)/1e9'
.end
