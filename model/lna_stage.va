// Coaly gain stage lna_stage as a fitted behavioural model, one corner per parameter set

`include "constants.vams"
`include "disciplines.vams"

module lna_stage_va(g, s, d, casc, rep, vdd, vss);
    inout g, s, d, casc, rep, vdd, vss;
    electrical g, s, d, casc, rep, vdd, vss;
    electrical gi;

    // bias point of the fit
    parameter real vgs0 = 0.64 from (0:inf);
    parameter real vd0 = 1.16;
    parameter real vc0 = 1.2;

    // drain current about the bias
    parameter real i0 = 4.4e-3 from (0:inf);
    parameter real gm = 37e-3 from (0:inf);
    parameter real gm2 = 0.1;
    parameter real gm3 = 0.02;

    // drain knee against the cascode gate, u / (1 + |u|^n)^(1/n) with u = (V(d, casc) +
    // vknee) / vsat, and channel-length modulation
    parameter real vknee = 0.0;
    parameter real vsat = 0.13 from (0:inf);
    parameter real nknee = 1.4 from [1:10];
    parameter real lambda = 0.0 from [0:inf);

    // gate and drain admittances
    parameter real rg = 8.0 from (0:inf);
    parameter real cgg = 280e-15 from [0:inf);
    parameter real cgd = 3e-15 from [0:inf);
    parameter real cout = 150e-15 from [0:inf);
    parameter real gout = 0.0;

    // noise current densities, the gate's given at fnoise and rising as f^2
    // rgnoise is the share of rg that is a thermal resistor; the rest is the channel's
    // non-quasi-static resistance, whose noise is in sig
    parameter real sid = 1e-22 from [0:inf);
    parameter real sig = 0.0 from [0:inf);
    parameter real fnoise = 2.44e9 from (0:inf);
    parameter real rgnoise = 1.0 from [0:1];

    // replica diode, i = ispec ln(1 + exp((v - vth) / vslope))^2
    parameter real ispec = 1e-4 from (0:inf);
    parameter real vth = 0.5;
    parameter real vslope = 0.05 from (0:inf);

    real v, knee, ich;

    analog function real soft_knee;
        input u, n;
        real u, n;
        soft_knee = u / pow(1 + pow(abs(u), n), 1 / n);
    endfunction

    analog begin
        // gate
        I(g, gi) <+ V(g, gi) / rg;
        I(g, gi) <+ white_noise(4 * `P_K * $temperature * rgnoise / rg, "rg");
        I(gi, s) <+ ddt(cgg * V(gi, s));
        I(gi, d) <+ ddt(cgd * V(gi, d));
        I(gi, s) <+ flicker_noise(sig / (fnoise * fnoise), -2, "gate");

        // transconductance folded by the knee
        v = V(gi, s) - vgs0;
        knee = soft_knee((V(d, casc) + vknee) / vsat, nknee) / soft_knee((vd0 - vc0 + vknee) / vsat, nknee)
               * (1 + lambda * (V(d, vss) - vd0));
        ich = (i0 + gm * v + gm2 * v * v + gm3 * v * v * v) * knee;
        I(d, s) <+ ich;
        I(d, s) <+ white_noise(sid, "channel");

        // drain, with no DC current at the bias
        I(d, vss) <+ gout * (V(d, vss) - vd0);
        I(d, vss) <+ ddt(cout * V(d, vss));

        // replica
        I(rep, vss) <+ ispec * pow(ln(1 + limexp((V(rep, vss) - vth) / vslope)), 2);
    end
endmodule
