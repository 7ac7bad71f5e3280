* loop_held.sp: the FLL's enable and act's clear held, included after bench/loop_stimulus.sp in
* every closed-loop run but bench loop's settling run, where bench/loop_logic.sp drives them
Rfll highs fll_en 1k
Rclr lows act_clr 1k
