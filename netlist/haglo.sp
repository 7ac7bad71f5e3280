* HAGLO PLL, blocks joined

.subckt haglo vdd vss refin lanep lanen en pd
+ cb0 cb1 cb2 cb3 cb4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14
+ iso preset psel0 psel1 tsel gear fll_en act_clr div_rstn cnt_rstn log_rstn
+ lo hi act clk_cnt clk_log

* bias and oscillator
Xbias  vdd vss pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
Xcoil  tankp tankn vss coil
Xvco   vdd vss tankp tankn vtune en cb0 cb1 cb2 cb3 cb4
+      fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 ib_vco vco
Xvbuf  vdd vss tankp tankn bufp bufn en ib_buf vco_buf

* sub-sampling path
Xrbuf  vdd vss refin en clk2g ref refb pulse refd ref_buf
Xsspd  vdd vss tankp tankn ref refb pulse gear en icp ib_ss sspd
Xlf    vdd vss icp vtune iso preset psel0 psel1 gear vref loop_filter

* frequency-locked helper
Xdiv2  vdd vss bufp bufn d2p d2n en ib_div cml_div2
Xc2c   vdd vss d2p d2n clk2g en ib_cvt cml2cmos
* div_rstn retimed on refd: holds at once, releases on a refd edge
Xret   div_rstq refd div_rstn div_rstn vdd vss sg13g2_dfrbpq_1
Xdiv8  vdd vss clk2g div_rstq fdiv tspc_div8
Xpfd   vdd vss refd fdiv up dn div_rstq pfd
Xfll   vdd vss up dn fll_en icp act act_clr ib_fll fll_pump

* logic clocks, window, lane
Xdivc  vdd vss fdiv cnt_rstn clk_cnt tspc_div4
Xdivl  vdd vss refd log_rstn clk_log tspc_div4
Xwin   vdd vss vtune vptat tsel en lo hi ib_cmp vref win_comp
Xdrv   vdd vss bufp bufn lanep lanen en ib_drv lane_driver

.ends haglo
