// Oscillator with integrated phase

`include "constants.vams"
`include "disciplines.vams"

module vco_phase(outp, outn, vtune);
    inout outp, outn;
    input vtune;
    electrical outp, outn, vtune, dphi;

    // f(vtune) = fa + k1 dv + k2 dv^2 + ... + k6 dv^6, dv = vtune - va, in the band and fine code of the run
    parameter real fnom = 4.0e9 from (0:inf);
    parameter real fa = 4.0e9 from (0:inf);
    parameter real va = 0.6;
    parameter real k1 = 0.0;
    parameter real k2 = 0.0;
    parameter real k3 = 0.0;
    parameter real k4 = 0.0;
    parameter real k5 = 0.0;
    parameter real k6 = 0.0;
    // each tank side: a Thevenin source of peak amp on common mode vcm behind rs || ct, the
    // tank's parallel resistance and capacitance a side (ct = 0: behind rs alone)
    parameter real amp = 0.45 from [0:inf);
    parameter real vcm = 0.0;
    parameter real rs = 125.0 from (0:inf);
    parameter real ct = 0.0 from [0:inf);
    // impulse sensitivity: charge into outp at phase theta (outp = vcm + amp sin theta) advances
    // the phase by h(theta) = h0 + h1c cos theta + h1s sin theta rad/C; outn's charge by h(theta + pi)
    // (an ideal tank: h1c = 1 / (ct amp), h0 = h1s = 0; 0: no response)
    parameter real h0 = 0.0;
    parameter real h1c = 0.0;
    parameter real h1s = 0.0;
    // the phase at time zero, in cycles
    parameter real phi0 = 0.0;
    // the phase state's scale: a 1 pF node, and a leak whose time constant is 1 s
    parameter real cph = 1e-12 from (0:inf);

    real dv, f, theta, s, ep, en, ip, in, hp, hn;

    analog begin
        dv = V(vtune) - va;
        f = fa + dv * (k1 + dv * (k2 + dv * (k3 + dv * (k4 + dv * (k5 + dv * k6)))));

        // dphi: the phase in cycles beyond fnom t + phi0, so the state stays small over the run
        theta = `M_TWO_PI * (fnom * $abstime - floor(fnom * $abstime) + phi0 + V(dphi));
        s = amp * sin(theta);

        // each side's current out of its port: the charge that the circuit around injects
        ep = V(outp) - vcm - s;
        en = V(outn) - vcm + s;
        ip = ep / rs + ddt(ct * ep);
        in = en / rs + ddt(ct * en);
        I(outp) <+ ip;
        I(outn) <+ in;

        hp = h0 + h1c * cos(theta) + h1s * sin(theta);
        hn = h0 - h1c * cos(theta) - h1s * sin(theta);
        I(dphi) <+ cph * ddt(V(dphi));
        I(dphi) <+ cph * V(dphi);
        if ($abstime > 0.0)
            I(dphi) <+ -cph * (f - fnom + (hp * ip + hn * in) / `M_TWO_PI);
    end
endmodule
