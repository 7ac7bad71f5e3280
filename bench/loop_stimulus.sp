* loop_stimulus.sp: what surrounds the PLL in the closed-loop run, included after the blocks'
* netlists and netlist/haglo.sp (by bench/loop.py for sign-off, by bench/loop_dev.sp by hand),
* with either bench/loop_held.sp (fll_en and act_clr held) or, in bench loop's settling run,
* bench/loop_logic.sp (the logic itself drives them).
* Its parameters are defaults that bench/loop.py overrides for each run:
*   vt0     vtune at the start (the lock voltage of the preset band, from the VCO run)
*   vc10    C1's node at the start
*   tref    time of the reference's first rising edge (places the first sampling edge off lock)
*   trel    release of the /8 (places the divided edge on refd, so that the FLL starts silent)
*   isov    vdd to isolate the pump side (the VCO run), 0 for the closed loop
*   tstop   run length
*   cbN fbN codes as levels (0 or vdd), from the preset band and the fine start code 7
*   tgear   the sspd's gain step (gear) is high from the start until tgear, as after a wake
*           (0: never)
*   tmax    largest time step

.param vt0=0.6 vc10=0.6 tmax=5p tref=6n trel=5.2n isov=0 tstop=40n fref=250e6 tgear=0
.param cb0v=0 cb1v=0 cb2v=0 cb3v=0 cb4v={vdd}
.param fblo={vdd} fbhi=0

Vdd vdd 0 {vdd}

* reference: CMOS edges of 60 ps from a 50 ohm source, low until tref
Vref refsrc 0 pulse(0 {vdd} {tref-30p} 60p 60p {0.5/fref-60p} {1/fref})
Rref refsrc refin 50

* the lane: 0.2 pF pad, 50 ohm line of 50 ps, 0.3 pF and 100 ohm differential far end
Cpadp lanep 0 0.2p
Cpadn lanen 0 0.2p
Tlp lanep 0 farp 0 z0=50 td=50p
Tln lanen 0 farn 0 z0=50 td=50p
Cfarp farp 0 0.3p
Cfarn farn 0 0.3p
Rfar farp farn 100

* the logic's outputs, held: levels through 1 kohm (a kit cell's output resistance, roughly)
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
* fine start code 7: fb0..fb6 in, fb7..fb14 out
Vfblo fblos 0 {fblo}
Vfbhi fbhis 0 {fbhi}
Rfb0 fblos fb0 1k
Rfb1 fblos fb1 1k
Rfb2 fblos fb2 1k
Rfb3 fblos fb3 1k
Rfb4 fblos fb4 1k
Rfb5 fblos fb5 1k
Rfb6 fblos fb6 1k
Rfb7 fbhis fb7 1k
Rfb8 fbhis fb8 1k
Rfb9 fbhis fb9 1k
Rfb10 fbhis fb10 1k
Rfb11 fbhis fb11 1k
Rfb12 fbhis fb12 1k
Rfb13 fbhis fb13 1k
Rfb14 fbhis fb14 1k
Vhigh highs 0 {vdd}
Vlow lows 0 0
Ren highs en 1k
Rpd lows pd 1k
Viso isos 0 {isov}
Riso isos iso 1k
Rpre lows preset 1k
Rps0 highs psel0 1k
Rps1 lows psel1 1k
Rtsel lows tsel 1k
Vgear gears 0 pwl(0 {tgear > 0 ? vdd : 0} {tgear > 0 ? tgear : 1n} {tgear > 0 ? vdd : 0} {tgear > 0 ? tgear+1n : 2n} 0)
Rgear gears gear 1k
* the /8 released at trel; the two /4 run from the start
Vdrst drsts 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
Rdrst drsts div_rstn 1k
Rcrst highs cnt_rstn 1k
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

* start: the filter at vt0, the tank kicked so that the VCO starts at once
.ic v(xhaglo.vtune)={vt0} v(xhaglo.xlf.xc1)={vc10} v(xhaglo.tankp)=0.05 v(xhaglo.tankn)=-0.05

.option method=trap reltol=1e-3
.save v(refin) v(xhaglo.tankp) v(xhaglo.tankn) v(xhaglo.vtune) v(xhaglo.refd) v(xhaglo.fdiv)
+ v(xhaglo.xfll.fire) v(xhaglo.ref) i(vdd) v(xhaglo.xlf.xc1) v(xhaglo.clk2g)
.tran 1p {tstop} 0 {tmax}
