// Oscillator with integrated phase

`include "constants.vams"
`include "disciplines.vams"

module vco_phase(outp, outn, vtune);
    inout outp, outn;
    input vtune;
    electrical outp, outn, vtune, dphi;

    // f(vtune) = fa + k1 (vtune - va) + k2 (vtune - va)^2, in the band and fine code of the run
    parameter real fnom = 4.0e9 from (0:inf);
    parameter real fa = 4.0e9 from (0:inf);
    parameter real va = 0.6;
    parameter real k1 = 0.0;
    parameter real k2 = 0.0;
    // single-ended peak and common mode of the tank, each side behind rs
    parameter real amp = 0.45 from [0:inf);
    parameter real vcm = 0.0;
    parameter real rs = 125.0 from (0:inf);
    // the phase state's scale: a 1 pF node, and a leak whose time constant is 1 s
    parameter real cph = 1e-12 from (0:inf);

    real dv, f, theta, s;

    analog begin
        dv = V(vtune) - va;
        f = fa + k1 * dv + k2 * dv * dv;

        // dphi: the phase in cycles beyond fnom t, so the state stays small over the run
        I(dphi) <+ cph * ddt(V(dphi));
        I(dphi) <+ cph * V(dphi);
        if ($abstime > 0.0)
            I(dphi) <+ -cph * (f - fnom);

        theta = `M_TWO_PI * (fnom * $abstime - floor(fnom * $abstime) + V(dphi));
        s = amp * sin(theta);
        I(outp) <+ (V(outp) - vcm - s) / rs;
        I(outn) <+ (V(outn) - vcm + s) / rs;
    end
endmodule
