* sspd (behavioural stand-in): ideal sample-and-hold on ref (main) and refb (dummy) through
* 15 fF coupling, and a pulsed transconductance into out, sense as COMMON: positive held
* v(p)-v(n) sources into out. gm = 22 uS while pulse is high (gm*D = 5.5 uS at D = 1/4),
* A = 0.4 V at the sampler for a 0.5 V tank (the coupling divides).
.subckt sspd vdd vss vcop vcon ref refb pulse gear en out ib
.param gm=22u
.model sw sw(vt=0.6 vh=0.01 ron=1k roff=1e12)
Ccp vcop sp 15f
Ccn vcon sn 15f
Rbp sp vss 100k
Rbn sn vss 100k
S1 sp hp ref vss sw
S2 sn hn ref vss sw
Chp hp vss 60f
Chn hn vss 60f
Cdp vcop dp 15f
Cdn vcon dn 15f
Rdp dp vss 100k
Rdn dn vss 100k
S3 dp hdp refb vss sw
S4 dn hdn refb vss sw
Chdp hdp vss 60f
Chdn hdn vss 60f
Bo vss out I = gm*(1 + 2.5*v(gear)/v(vdd))*v(en)/v(vdd)*(v(hp)-v(hn))*v(pulse)/v(vdd)
.ends sspd
