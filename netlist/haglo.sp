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

* estimated wires between the blocks, about 0.15 fF/um on metal 2 to 4 with neighbours; the
* tank's own 150 um are in vco
Cw_ref   ref vss 5f        $ 30 um: ref_buf to the sampler, beside it
Cw_refb  refb vss 5f
Cw_pulse pulse vss 5f
Cw_refd  refd vss 15f      $ 100 um: ref_buf to the retimer, pfd and the logic's /4
Cw_vtune vtune vss 20f     $ 130 um: filter to vco and win_comp
Cw_vref  vref vss 15f      $ 100 um: win_comp to the filter's taps
Cw_vptat vptat vss 15f
Cw_gear  gear vss 15f      $ the logic's controls: 100 um each
Cw_iso   iso vss 15f
Cw_ibvco ib_vco vss 30f    $ bias lines, 200 um each
Cw_ibbuf ib_buf vss 30f
Cw_ibdiv ib_div vss 30f
Cw_ibcvt ib_cvt vss 30f
Cw_ibdrv ib_drv vss 30f
Cw_ibss  ib_ss vss 30f
Cw_ibfll ib_fll vss 30f
Cw_ibcmp ib_cmp vss 30f

.ends haglo
