* sspd bench: mean pump current against tank phase, fed by the real ref_buf
* Reference: 250 MHz CMOS from a 50 ohm source, 60 ps edges. Tank: differential 4 GHz sine,
* exactly 16 x f_ref, 0.5 V peak a side around 0 V, through 100 ohm a side (the tank's
* impedance), phase offset phi (degrees; larger phi = VCO early). out held at 0.6 V by Vam
* (ammeter: i(Vam) > 0 is current sourced into out). ib: 10 uA with a parallel 200 kohm
* standing in for the bias mirror's output resistance.
* The sweep (a control section) finds the lock phase from the held voltage at phi = 0 and 90
* degrees, then measures the current around it (gear 0 and 1) and at +-30 degrees. Each run:
* 61 ns to settle (the mirrors let go slowly), then 4 reference cycles averaged.
* Figures: kpd (slope at the lock phase, from phi0 -+ 5 deg), ioff (current where the held
* voltage is zero), i at -+30 deg, gear gain and ratio, the same slope and offset with out at
* 0.25 and 0.95 V, and the share of the charge at +30 deg that reaches out while pulse is low.
.include ../netlist/ref_buf.sp
.include ../netlist/sspd.sp

.param phi=0 gearv=0 vout=0.6
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vgear gear 0 {gearv}
Vrefs refs 0 PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)
Rref refs refin 50
Vtp tp 0 SIN(0 0.5 4G 0 0 {phi})
Vtn tn 0 SIN(0 0.5 4G 0 0 {phi+180})
Rtp tp vcop 100
Rtn tn vcon 100
Iib vdd ib 10u
Rib vdd ib 200k
Vam out 0 {vout}
* refd load: kit flip-flop clock pin plus a TSPC stage, ~8 fF
Crefd refd 0 8f

Xrb vdd vss refin en ref refb pulse refd ref_buf
Xs vdd vss vcop vcon ref refb pulse gear en out ib sspd

.option method=trap interp
.tran 5p 77n 61n 5p

.control
* each run: ia = mean current into out (uA) over 4 reference cycles; vh = held v(hp)-v(hn) (V),
* read while pulse is high
define meanw(a, w) mean(a*w)/mean(w)
let d2r = pi/180
* runs 1, 2: the held voltage at phi = 0 and 90 degrees gives the lock phase phi0
* (held = V sin(phi - phi0))
alterparam phi = 0
reset
run
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set vh0 = "$&vh"
alterparam phi = 90
reset
run
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set vh90 = "$&vh"
let y = -$vh0
let x = $vh90
let p0 = atan(y/x)/d2r
if x < 0
  let p0 = p0 + 180
end
set p0 = "$&p0"
* runs 3..8: phi0 -+ 5 (slope and offset), phi0 -+ 30, and phi0 -+ 5 with gear = 1
let ph = $p0 - 5
set ph_m5 = "$&ph"
alterparam phi = $ph_m5
alterparam gearv = 0
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_m5 = "$&ia"
set vh_m5 = "$&vh"
let ph = $p0 + 5
set ph_p5 = "$&ph"
alterparam phi = $ph_p5
alterparam gearv = 0
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_p5 = "$&ia"
set vh_p5 = "$&vh"
let ph = $p0 - 30
set ph_m30 = "$&ph"
alterparam phi = $ph_m30
alterparam gearv = 0
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_m30 = "$&ia"
set vh_m30 = "$&vh"
let ph = $p0 + 30
set ph_p30 = "$&ph"
alterparam phi = $ph_p30
alterparam gearv = 0
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_p30 = "$&ia"
let w = v(pulse)/{vdd}
let qo = 100*mean(i(vam)*(1-w))/mean(i(vam))
set qo_p30 = "$&qo"
set vh_p30 = "$&vh"
let ph = $p0 - 5
set ph_gm5 = "$&ph"
alterparam phi = $ph_gm5
alterparam gearv = {vdd}
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_gm5 = "$&ia"
set vh_gm5 = "$&vh"
let ph = $p0 + 5
set ph_gp5 = "$&ph"
alterparam phi = $ph_gp5
alterparam gearv = {vdd}
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_gp5 = "$&ia"
set vh_gp5 = "$&vh"
* runs 9..12: phi0 -+ 5 with out at 0.25 V and at 0.95 V (the ends of the vtune window)
let ph = $p0 - 5
set ph_lm5 = "$&ph"
alterparam phi = $ph_lm5
alterparam gearv = 0
alterparam vout = 0.25
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_lm5 = "$&ia"
set vh_lm5 = "$&vh"
let ph = $p0 + 5
set ph_lp5 = "$&ph"
alterparam phi = $ph_lp5
alterparam gearv = 0
alterparam vout = 0.25
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_lp5 = "$&ia"
set vh_lp5 = "$&vh"
let ph = $p0 - 5
set ph_hm5 = "$&ph"
alterparam phi = $ph_hm5
alterparam gearv = 0
alterparam vout = 0.95
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_hm5 = "$&ia"
set vh_hm5 = "$&vh"
let ph = $p0 + 5
set ph_hp5 = "$&ph"
alterparam phi = $ph_hp5
alterparam gearv = 0
alterparam vout = 0.95
reset
run
let ia = mean(i(vam))*1e6
let vh = meanw(v(xs.hp)-v(xs.hn), v(pulse))
set ia_hp5 = "$&ia"
set vh_hp5 = "$&vh"
* figures
let kpd_ua_per_rad = ($ia_p5 - $ia_m5)/(10*d2r)
let kpd_gear_ua_per_rad = ($ia_gp5 - $ia_gm5)/(10*d2r)
let gear_ratio = kpd_gear_ua_per_rad/kpd_ua_per_rad
* lock phase: where the held voltage crosses zero between phi0 - 5 and phi0 + 5; the offset
* current is the current interpolated there
let fz = -$vh_m5/($vh_p5 - $vh_m5)
let phi_lock_deg = $ph_m5 + 10*fz
let ioff_na = 1000*($ia_m5 + fz*($ia_p5 - $ia_m5))
let i_m30_ua = $ia_m30
let i_p30_ua = $ia_p30
let fzl = -$vh_lm5/($vh_lp5 - $vh_lm5)
let fzh = -$vh_hm5/($vh_hp5 - $vh_hm5)
let kpd_out025_ua_per_rad = ($ia_lp5 - $ia_lm5)/(10*d2r)
let kpd_out095_ua_per_rad = ($ia_hp5 - $ia_hm5)/(10*d2r)
let ioff_out025_na = 1000*($ia_lm5 + fzl*($ia_lp5 - $ia_lm5))
let ioff_out095_na = 1000*($ia_hm5 + fzh*($ia_hp5 - $ia_hm5))
let q_outside_pulse_pct = $qo_p30
let held_mv_per_deg = 1000*($vh_p5 - $vh_m5)/10
echo kpd_ua_per_rad = $&kpd_ua_per_rad
echo kpd_gear_ua_per_rad = $&kpd_gear_ua_per_rad
echo gear_ratio = $&gear_ratio
echo ioff_na = $&ioff_na
echo phi_lock_deg = $&phi_lock_deg
echo i_m30_ua = $&i_m30_ua
echo i_p30_ua = $&i_p30_ua
echo held_mv_per_deg = $&held_mv_per_deg
echo kpd_out025_ua_per_rad = $&kpd_out025_ua_per_rad
echo kpd_out095_ua_per_rad = $&kpd_out095_ua_per_rad
echo ioff_out025_na = $&ioff_out025_na
echo ioff_out095_na = $&ioff_out095_na
echo q_outside_pulse_pct = $&q_outside_pulse_pct
.endc
.end
