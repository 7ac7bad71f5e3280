* vco_fine_step.sp: f(t) of the VCO through one fine-unit switch (review finding R7)
* The VCO on its coil with the loads of bench/vco.sp, at the 4 GHz codes of tt (cb = 14,
* vtune 0.7 V through 10 kohm, fine code 7); fb7 rises at 50 ns (a 100 ps edge through 1 kohm)
* and the run goes on for 3 us. scripts/fine_step.py reads the raw file and prints the
* frequency step (fine_step_mhz) and the 10..90 % time of f(t) (fine_ramp_ns).
* Run: python3 bench/sim.py bench/vco_fine_step.sp --corner tt --out DIR --raw
*      python3 scripts/fine_step.py DIR/vco_fine_step.raw
.include ../netlist/coil.sp
.include ../netlist/vco.sp

Vdd   vdd 0 {vdd}
Iib   ib 0 100u
Rib   ib 0 200k
Vt    vts 0 0.7
Rt    vts vtune 10k
Ven   ens 0 {vdd}
Ren   ens en 1k
Vch   chs 0 {vdd}
Vcl   cls 0 0
Rcb0  cls cb0 1k
Rcb1  chs cb1 1k
Rcb2  chs cb2 1k
Rcb3  chs cb3 1k
Rcb4  cls cb4 1k
Vfh   fhs 0 {vdd}
Rfh   fhs fh 1k
Vfl   fls 0 0
Rfl   fls fl 1k
Vf7   f7s 0 pwl(0 0 50n 0 50.1n {vdd})
Rf7   f7s f7 1k
Xcoil outp outn 0 coil
Xvco  vdd 0 outp outn vtune en cb0 cb1 cb2 cb3 cb4
+     fh fh fh fh fh fh fh f7 fl fl fl fl fl fl fl ib vco
* tank loads as in bench/vco.sp: vco_buf's coupling caps (40 fF a side), the sspd's (30 fF a side)
XCbp  outp 0 cap_cmim w=5.1u l=5.1u
XCbn  outn 0 cap_cmim w=5.1u l=5.1u
XCsp  outp 0 cap_cmim w=4.4u l=4.4u
XCsn  outn 0 cap_cmim w=4.4u l=4.4u
.ic v(outp)=0.05 v(outn)=-0.05
.option method=trap reltol=1e-3
.save v(outp) v(outn) v(xvco.w7)
.tran 1p 3u 0 5p
.end
