HAGLO whole IP in standby, every block as transistors
* The controls as haglo_ctrl sets them in STANDBY: en low (VCO, buffer, dividers, pumps and lane
* driver off), iso high (filter isolated), preset and gear low, fll_en low, act_clr high,
* cnt_rstn low, div_rstn and log_rstn high, the codes kept. Parameters:
*   vt0     vtune, held there through 1 ohm from Vhold: C1's node follows through R at the
*           operating point, so Vhold's current is the leakage of C1 + C2's whole node
*   refrun  1: the reference runs at fref (the power runs); 0: refin held low (the leakage runs)
*   cbN     band code as levels, fine code 7; ps0, ps1 the class's tap select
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

.param vt0=0.6 refrun=1 fref=250e6 tstop=26n tmax=20p tstep=1p
.param cb0v=0 cb1v=0 cb2v=0 cb3v=0 cb4v={vdd} ps0=1 ps1=0

Vdd vdd 0 {vdd}

* reference: CMOS edges of 60 ps from a 50 ohm source; held low with refrun = 0
Vref refsrc 0 pulse(0 {refrun > 0.5 ? vdd : 0} 1n 60p 60p {0.5/fref-60p} {1/fref})
Rref refsrc refin 50

* the lane, as in bench/loop_stimulus.sp
Cpadp lanep 0 0.2p
Cpadn lanen 0 0.2p
Tlp lanep 0 farp 0 z0=50 td=50p
Tln lanen 0 farn 0 z0=50 td=50p
Cfarp farp 0 0.3p
Cfarn farn 0 0.3p
Rfar farp farn 100

* the logic's outputs in STANDBY, levels through 1 kohm
Vhigh highs 0 {vdd}
Vlow lows 0 0
Vcb0 cb0s 0 {cb0v}
Vcb1 cb1s 0 {cb1v}
Vcb2 cb2s 0 {cb2v}
Vcb3 cb3s 0 {cb3v}
Vcb4 cb4s 0 {cb4v}
Rcb0 cb0s cb0 1k
Rcb1 cb1s cb1 1k
Rcb2 cb2s cb2 1k
Rcb3 cb3s cb3 1k
Rcb4 cb4s cb4 1k
* fine code 7: fb0..fb6 in
Rfb0 highs fb0 1k
Rfb1 highs fb1 1k
Rfb2 highs fb2 1k
Rfb3 highs fb3 1k
Rfb4 highs fb4 1k
Rfb5 highs fb5 1k
Rfb6 highs fb6 1k
Rfb7 lows fb7 1k
Rfb8 lows fb8 1k
Rfb9 lows fb9 1k
Rfb10 lows fb10 1k
Rfb11 lows fb11 1k
Rfb12 lows fb12 1k
Rfb13 lows fb13 1k
Rfb14 lows fb14 1k
Ren lows en 1k
Rpd lows pd 1k
Riso highs iso 1k
Rpre lows preset 1k
Vps0 ps0s 0 {ps0 * vdd}
Vps1 ps1s 0 {ps1 * vdd}
Rps0 ps0s psel0 1k
Rps1 ps1s psel1 1k
Rtsel lows tsel 1k
Rgear lows gear 1k
Rfll lows fll_en 1k
Rclr highs act_clr 1k
Rdrst highs div_rstn 1k
Rcrst lows cnt_rstn 1k
Rlrst highs log_rstn 1k
* the logic's inputs: a kit flip-flop's D pin each
Clo lo 0 3f
Chi hi 0 3f
Cact act 0 3f
Cclkc clk_cnt 0 3f
Cclkl clk_log 0 3f

Xhaglo vdd 0 refin lanep lanen en pd cb0 cb1 cb2 cb3 cb4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14
+ iso preset psel0 psel1 tsel gear fll_en act_clr div_rstn cnt_rstn log_rstn
+ lo hi act clk_cnt clk_log haglo

* vtune held: in standby only leakage holds it
Vhold vholds 0 {vt0}
Rhold vholds xhaglo.vtune 1

.option method=trap reltol=1e-3
.save v(refin) v(xhaglo.vtune) v(xhaglo.xlf.xc1) v(xhaglo.icp) v(xhaglo.tankp) v(xhaglo.tankn)
+ v(clk_log) v(xhaglo.refd) i(vdd) i(vhold)
.tran {tstep} {tstop} 0 {tmax}
.end
