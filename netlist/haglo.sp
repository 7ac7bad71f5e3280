* haglo.sp: the HAGLO PLL, every analog block joined as the plan's block diagram draws it.
* Not a listed cell: decks .include this file after the blocks' own netlists.
*
* Ports
*   vdd vss            1.2 V (1.14 to 1.26 V) and ground
*   refin              reference, CMOS, 243.75 to 256.25 MHz (benches: 50 ohm source, real edges)
*   lanep lanen        lane clock, CML, into the lane load of the plan
*   en                 1 = running; 0 = standby (VCO, pumps and driver off; codes kept)
*   pd                 1 = bias powered down (only from reset)
*   cb0..cb4           coarse band code, binary, cb4 = MSB, 1 = capacitor in (lower frequency)
*   fb0..fb14          fine bank, thermometer, 1 = unit in (lower frequency)
*   iso preset psel0 psel1   loop filter: isolate the pump side; tie vtune to ladder tap psel
*   tsel               win_comp reads vptat (temperature class) in place of vtune
*   gear               SSPD gain step for the first 0.5 us after wake
*   fll_en             FLL pump current on (act still reports when off)
*   act_clr            clears the latched act (issue: act is a short pulse, see fll_pump.sp)
*   div_rstn cnt_rstn log_rstn   active-low resets of the /8, the clk_cnt /4 and the clk_log /4
*   lo hi act          window comparator and FLL activity flags to the logic
*   clk_cnt clk_log    VCO/64 counter clock and ref/4 logic clock
*
* Inner nets that benches probe: tankp tankn (VCO tank), vtune, icp (pump node of the filter),
* ref refb pulse refd (ref_buf), fdiv (/16 helper clock), up dn (PFD), bufp bufn (vco_buf).
*
* bias carries one more port than the plan's table, ib_cvt: cml2cmos has a port ib of its own,
* and a current port of the bias feeds one consumer's diode, not two.

.subckt haglo vdd vss refin lanep lanen en pd
+ cb0 cb1 cb2 cb3 cb4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14
+ iso preset psel0 psel1 tsel gear fll_en act_clr div_rstn cnt_rstn log_rstn
+ lo hi act clk_cnt clk_log

Xbias  vdd vss pd vptat ib_vco ib_buf ib_div ib_cvt ib_drv ib_ss ib_fll ib_cmp bias
Xcoil  tankp tankn vss coil
Xvco   vdd vss tankp tankn vtune en cb0 cb1 cb2 cb3 cb4
+      fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 ib_vco vco
Xvbuf  vdd vss tankp tankn bufp bufn en ib_buf vco_buf
Xrbuf  vdd vss refin en ref refb pulse refd ref_buf
Xsspd  vdd vss tankp tankn ref refb pulse gear en icp ib_ss sspd
Xlf    vdd vss icp vtune iso preset psel0 psel1 loop_filter
Xdiv2  vdd vss bufp bufn d2p d2n en ib_div cml_div2
Xc2c   vdd vss d2p d2n clk2g en ib_cvt cml2cmos
Xdiv8  vdd vss clk2g div_rstn fdiv tspc_div8
Xpfd   vdd vss refd fdiv up dn pfd
Xfll   vdd vss up dn fll_en icp act act_clr ib_fll fll_pump
Xdivc  vdd vss fdiv cnt_rstn clk_cnt tspc_div4
Xdivl  vdd vss refd log_rstn clk_log tspc_div4
Xwin   vdd vss vtune vptat tsel en lo hi ib_cmp win_comp
Xdrv   vdd vss bufp bufn lanep lanen en ib_drv lane_driver

.ends haglo
