driver: lane_driver on the lane load, fed by vco_buf; duty at the differential crossing
* Signoff's deck for the locked row duty (46..54 %, 16 mismatch samples at tt, slow and fast).
* Drive as in the loop: a tank-like differential 4 GHz sine (0 V common mode, 0.5 V peak a side,
* 100 ohm a side) into the real vco_buf, whose bufp/bufn feed the driver and the real cml_div2
* (its outputs on a 3 fF stand-in for cml2cmos's gates). The sine starts at its zero crossing,
* so the DC point is balanced and the driver's interstage coupling caps start near their value.
* ib of each block: 50 uA with 200 kohm beside it (the bias mirror's output resistance).
* vco_buf and cml_div2 run from vddb, so that i_drv_ma is the driver's own supply current.
* Load: 0.2 pF pad a side, 50 ohm / 50 ps line, 0.3 pF a side and 100 ohm differential far end.
* Figures (10 cycles after 6 ns of settling: the interstage high-pass's tail still moves the duty by
* about 0.1 % from 6 to 10 ns, 0.2 % of the figure, and 20 cycles read as 10 within 0.01 %):
*   duty_pct        high time of v(outp)-v(outn) over its period, from its zero crossings
*   slope_v_per_ns  mean |d(v(outp)-v(outn))/dt| over +-50 mV about the crossing, rise and fall
*   swing_mvpp      peak-to-peak of v(outp)-v(outn) at the driver; swing_far_mvpp at the far end
*   i_drv_ma        mean vdd current of the driver, with its 50 uA bias diode and the 200 kohm
.include ../netlist/vco_buf.sp
.include ../netlist/cml_div2.sp
.include ../netlist/lane_driver.sp

.param fin=4g tset=6n tend=8.5n
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ven en 0 {vdd}
* tank-like source
Vtp stp 0 SIN(0 0.5 {fin} 0 0 0)
Vtn stn 0 SIN(0 0.5 {fin} 0 0 180)
Rtp stp tankp 100
Rtn stn tankn 100
* bias currents: 50 uA sourced into each block's diode, 200 kohm beside it
Iibb vddb ibb 50u
Ribb vddb ibb 200k
Iibd vddb ibd 50u
Ribd vddb ibd 200k
Iib vdd ib 50u
Rib vdd ib 200k
Xbuf vddb 0 tankp tankn bufp bufn en ibb vco_buf
Xdiv vddb 0 bufp bufn d2p d2n en ibd cml_div2
Cc2p d2p 0 3f
Cc2n d2n 0 3f
Xdrv vdd 0 bufp bufn outp outn en ib lane_driver
* the lane
Cpadp outp 0 0.2p
Cpadn outn 0 0.2p
T1 outp 0 farp 0 z0=50 td=50p
T2 outn 0 farn 0 z0=50 td=50p
Cfarp farp 0 0.3p
Cfarn farn 0 0.3p
Rfar farp farn 100
* probe for the slope and swing measures only (ngspice's TRIG/MAX take one node); it loads nothing
Eprobe vd 0 outp outn 1
.option method=trap
.tran 1p 9n
.meas tran tr01_s WHEN v(outp)=v(outn) TD={tset} RISE=1
.meas tran tr02_s WHEN v(outp)=v(outn) TD={tset} RISE=2
.meas tran tr03_s WHEN v(outp)=v(outn) TD={tset} RISE=3
.meas tran tr04_s WHEN v(outp)=v(outn) TD={tset} RISE=4
.meas tran tr05_s WHEN v(outp)=v(outn) TD={tset} RISE=5
.meas tran tr06_s WHEN v(outp)=v(outn) TD={tset} RISE=6
.meas tran tr07_s WHEN v(outp)=v(outn) TD={tset} RISE=7
.meas tran tr08_s WHEN v(outp)=v(outn) TD={tset} RISE=8
.meas tran tr09_s WHEN v(outp)=v(outn) TD={tset} RISE=9
.meas tran tr10_s WHEN v(outp)=v(outn) TD={tset} RISE=10
.meas tran tr11_s WHEN v(outp)=v(outn) TD={tset} RISE=11
.meas tran tf01_s WHEN v(outp)=v(outn) TD={tset} FALL=1
.meas tran tf02_s WHEN v(outp)=v(outn) TD={tset} FALL=2
.meas tran tf03_s WHEN v(outp)=v(outn) TD={tset} FALL=3
.meas tran tf04_s WHEN v(outp)=v(outn) TD={tset} FALL=4
.meas tran tf05_s WHEN v(outp)=v(outn) TD={tset} FALL=5
.meas tran tf06_s WHEN v(outp)=v(outn) TD={tset} FALL=6
.meas tran tf07_s WHEN v(outp)=v(outn) TD={tset} FALL=7
.meas tran tf08_s WHEN v(outp)=v(outn) TD={tset} FALL=8
.meas tran tf09_s WHEN v(outp)=v(outn) TD={tset} FALL=9
.meas tran tf10_s WHEN v(outp)=v(outn) TD={tset} FALL=10
.meas tran t10_s PARAM='tr11_s - tr01_s'
.meas tran sf_s PARAM='tf01_s+tf02_s+tf03_s+tf04_s+tf05_s+tf06_s+tf07_s+tf08_s+tf09_s+tf10_s'
.meas tran sr_s PARAM='tr01_s+tr02_s+tr03_s+tr04_s+tr05_s+tr06_s+tr07_s+tr08_s+tr09_s+tr10_s'
.meas tran hi_sum_s PARAM='sf_s - sr_s'
* hi_sum_s is 10 high times, or minus 10 low times if the first crossing after tset falls
.meas tran duty_pct PARAM='100*(hi_sum_s > 0 ? hi_sum_s : hi_sum_s + t10_s)/t10_s'
.meas tran f_ghz PARAM='10/t10_s/1e9'
.meas tran tsr_s TRIG v(vd) VAL=-0.05 TD={tset} RISE=10 TARG v(vd) VAL=0.05 TD={tset} RISE=10
.meas tran tsf_s TRIG v(vd) VAL=0.05 TD={tset} FALL=10 TARG v(vd) VAL=-0.05 TD={tset} FALL=10
.meas tran slope_v_per_ns PARAM='0.1/(tsr_s + tsf_s)*2/1e9'
.meas tran vdmax_v MAX v(vd) FROM={tset} TO={tend}
.meas tran vdmin_v MIN v(vd) FROM={tset} TO={tend}
.meas tran swing_mvpp PARAM='1000*(vdmax_v - vdmin_v)'
.meas tran vfmax_v MAX v(farp) FROM={tset} TO={tend}
.meas tran vfmin_v MIN v(farp) FROM={tset} TO={tend}
* the far end is symmetric: twice the single-ended swing
.meas tran swing_far_mvpp PARAM='2000*(vfmax_v - vfmin_v)'
.meas tran idd_a AVG i(Vdd) FROM={tset} TO={tend}
.meas tran vbmax_v MAX v(bufp) FROM={tset} TO={tend}
.meas tran vbmin_v MIN v(bufp) FROM={tset} TO={tend}
.meas tran vbuf_pk_v PARAM='(vbmax_v - vbmin_v)/2'
.meas tran i_drv_ma PARAM='-1000*idd_a'
.end
