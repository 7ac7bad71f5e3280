* loop_logic.sp: the logic in bench loop's settling run, included after bench/loop_stimulus.sp in
* place of bench/loop_held.sp. haglo_ctrl (rtl/) runs in Icarus through ngspice's d_cosim, started
* at acquisition on the bench's band by its bench wrapper bench/cosim/lockrun.sv, which
* bench/loop.py compiles into the run folder and names in the model line logic_ctrl. The logic
* drives fll_en and act_clr, and its lock flag node locked; the gear stays the stimulus's timed
* source, since the logic raises it only in WAKE, after a standby from LOCKED.

* the chip's reset: a pulse in the first nanosecond, over before the reference's first edge
Vlrst lrsts 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 0.7n 0 0.75n {vdd})

* the logic's inputs at half the supply, 1 ps late (XSPICE's least; its default is 1 ns)
Alog_in [lrsts clk_log clk_cnt lo hi act] [d_rstn d_clk_log d_clk_cnt d_lo d_hi d_act] adc_logic
.model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* haglo_ctrl: one input and one output vector, the first node the highest bit
Alogic [d_rstn d_clk_log d_clk_cnt d_lo d_hi d_act] [d_gear d_fll_en d_act_clr d_locked] logic_ctrl

* its outputs as a kit cell's: 50 ps edges through 1 kohm; its gear and lock flag into 3 fF
Alog_out [d_fll_en d_act_clr d_gear d_locked] [fll_ens act_clrs logic_gears lockeds] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Rfll fll_ens fll_en 1k
Rclr act_clrs act_clr 1k
Rlgear logic_gears logic_gear 1k
Clgear logic_gear 0 3f
Rlocked lockeds locked 1k
Clocked locked 0 3f
