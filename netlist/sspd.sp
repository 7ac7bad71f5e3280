* sspd: sub-sampling phase detector of HAGLO, after Gao, Klumperink, Bohsali, Nauta, "A low noise
* sub-sampling PLL in which divider noise is eliminated and PD/CP noise is not multiplied by N^2",
* IEEE JSSC 44(12), 2009. Each tank side is AC-coupled onto a node biased at vb and sampled by a
* transmission gate (tracks while ref is high) onto a hold node; an identical dummy sampler on
* refb gives the tank the same load and kickback in both halves of the reference cycle. An nMOS
* pair reads the held voltages; its tail flows only while pulse is high (pulsed gm pump), and
* pMOS/nMOS mirrors fold the two halves into one current into out.
* Ports (order fixed by netlist/haglo.sp):
*   vdd vss    1.2 V (1.14..1.26), 0
*   vcop vcon  tankp, tankn: 0 V DC, ~0.5 V peak a side at 3.55..4.55 GHz; load ~2 x 15 fF a side
*   ref refb   sampler clocks from ref_buf (main TG: n on ref, p on refb; dummy TG the reverse)
*   pulse      pump pulse from ref_buf, ~1 ns after the sampling edge
*   gear       1 = extra tail leg, gain x ~3.5 (first 0.5 us after wake)
*   en         1 = pump on; 0 = tail off, out high-impedance
*   out        icp, the loop filter node, 0.25..0.95 V. Held v(p)-v(n) > 0 SOURCES into out.
*   ib         10 uA sourced by the bias into the diode XMbias; the sampling nodes sit at v(ib)
* Budget: 24 MOS (limit 26); K_pd ~2.3 uA/rad at tt (plan 2.2), x ~3.9 with gear; ~1 uA mean
* from vdd besides ib. Bench: bench/sspd.sp.

.subckt sspd vdd vss vcop vcon ref refb pulse gear en out ib

* ---- bias: ib into a diode under an rppd; v(ib) = Vgs + ib x Rb ~0.49 V is the sampling
* nodes' DC level: inside a transmission gate's range, and it tracks the pair's Vgs, so the tail
* keeps its headroom (~ib x Rb ~0.16 V) over corners. Rb: 0.5u x 23u, ~12.5 kohm
XRb ib gb vss rppd w=0.5u l=23u
* Mbias: L=1u as the tail devices it feeds (ratio by W); 8u: weak inversion, Vgs ~0.33 V
XMbias gb gb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cgb: 6u x 6u ~54 fF, holds the mirror gate against the tail switches' kick
XCgb gb vss cap_cmim w=6u l=6u

* ---- main sampler, p side. Cc: 3u x 3.3u ~15 fF (tank budget 2 x 15 fF a side); bottom plate
* (MINUS) on the tank, which can take its parasitic; the sampling node keeps the clean top plate
XCcmp smp vcop cap_cmim w=3u l=3.3u
* Rbias: 0.5u x 80u ~42 kohm; pole with ~20 fF at ~190 MHz, far under 4 GHz
XRbmp smp ib vss rppd w=0.5u l=80u
* TG: n 1u / p 2u, ~2.5 kohm into ~5 fF (~12 ps, -7 % at 4 GHz); no wider, for charge and C
XMsmpn hp ref smp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsmpp hp refb smp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hold: no cap of its own; the pair's gate and the TG's junctions (~4 fF) hold, so the tank's
* 15 fF divides only to ~0.7 (kT/C ~1 mV, ~0.07 ps at 4 GHz)

* ---- main sampler, n side (the same)
XCcmn smn vcon cap_cmim w=3u l=3.3u
XRbmn smn ib vss rppd w=0.5u l=80u
XMsmnn hn ref smn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsmnp hn refb smn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- dummy sampler, p and n sides: the same parts clocked by refb (n) and ref (p); its hold
* load is the gate of a device equal to the pair's (XMhdp, XMhdn: 1u/0.4u, ~3 fF), so that it
* takes the same charge as the main hold nodes at every level. (A 1.4u cmim stood in first; with
* it the whole PLL's operating point did not converge: doc/failures.md.)
XCcdp sdp vcop cap_cmim w=3u l=3.3u
XRbdp sdp ib vss rppd w=0.5u l=80u
XMsdpn hdp refb sdp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsdpp hdp ref sdp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhdp vss hdp vss vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCcdn sdn vcon cap_cmim w=3u l=3.3u
XRbdn sdn ib vss rppd w=0.5u l=80u
XMsdnn hdn refb sdn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsdnp hdn ref sdn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhdn vss hdn vss vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- pulsed gm stage. Pair: 1u/0.4u at the bias diode's current density, so its Vgs matches
* Mbias and the common source sits at ~10 uA x Rb ~0.16 V at every corner (the tail's headroom);
* its gate (~4 fF) is most of the hold capacitance
XM1 d1 hp cs vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 d2 hn cs vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail: 0.75u/1u, 3/32 of Mbias: ~1.2 uA while pulse is high, for K_pd ~2.3 uA/rad
XMt cs gb ts vss sg13_lv_nmos w=0.75u l=1u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
* gear leg: 6u/1u, 8x the tail: gm x ~3.9 at tt (gm grows slower than the current)
XMtg cs gb tg vss sg13_lv_nmos w=6u l=1u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMswg tg gear ts vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pulse and en switches in the tails' source: 2u, a few mV at 15 uA
XMswp ts pulse te vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswe te en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- output: I1 is mirrored once (XMP1 -> XMP1o) and sourced into out; I2 is mirrored twice
* (XMP2 -> XMP2o -> XMN3 -> XMN3o) and sunk from it: net I1 - I2. No node is reset: each
* diode gate returns its charge through its own diode, which the output device copies, so
* every mirror passes its input charge whole each cycle (no offset from gate charge). The
* price (open): the mirrors, at ~1 uA, lag the 1 ns pulse; ~75 % of the charge reaches out
* after the pulse, and the mean settles over tens of ns (the bench settles 61 ns).
* L=4u: in weak inversion DIBL alone gives gds/Id ~0.4/V at L=1u (a 170 nA offset at 0.6 V);
* 4u and moderate inversion (W/L 1/4) hold the ratio over out = 0.25..0.95 V; Vdsat ~0.15 V.
* The nMOS pair runs at W/L 1/9 so d3 sits near the pMOS diodes' level and XMP2o's Vds
* matches XMP2's (offset -39 nA at W/L 1/4, +125 at 1/16, -61 at 1/6)
XMP1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1o out d1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 d2 d2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2o d3 d2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 d3 d3 vss vss sg13_lv_nmos w=0.5u l=4.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3o out d3 vss vss sg13_lv_nmos w=0.5u l=4.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends sspd
