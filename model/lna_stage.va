// Coaly gain stage lna_stage as a fitted behavioural model, one corner per parameter set

`include "constants.vams"
`include "disciplines.vams"

module lna_stage_va(g, s, d, casc, rep, vdd, vss);
    inout g, s, d, casc, rep, vdd, vss;
    electrical g, s, d, casc, rep, vdd, vss;
    // gi is the input cells' gate behind rg, m the cascode's source (the stage's mid
    // node) and x the cascode's drain current scaled by rx
    electrical gi, m, x;

    // bias point of the fit; vm0 is the model's own level at m
    parameter real vgs0 = 0.64 from (0:inf);
    parameter real vs0 = 0.0;
    parameter real vd0 = 1.16;
    parameter real vc0 = 1.2;
    parameter real vm0 = 0.56;

    // input cells' channel current about the bias, with body effect and output conductance
    parameter real i0 = 4.4e-3 from (0:inf);
    parameter real gm = 40e-3 from (0:inf);
    parameter real gm2 = 0.1;
    parameter real gm3 = 0.02;
    parameter real body = 0.0 from [0:inf);
    parameter real gds = 0.0 from [0:inf);

    // drain knee against the cascode gate, u / (1 + |u|^n)^(1/n) with u = (V(d, casc) +
    // vknee) / vsat, and channel-length modulation
    parameter real vknee = 0.0;
    parameter real vsat = 0.13 from (0:inf);
    parameter real nknee = 1.4 from [1:10];
    parameter real lambda = 0.0 from [0:inf);

    // cascode, i = cspec ln(1 + exp((u - cvth) / cslope))^2 with u = V(casc) - vc0 -
    // gmm / gmc (V(m) - vm0); gmc and gmm are its conductances from casc and from m
    parameter real cspec = 1e-3 from (0:inf);
    parameter real cvth = 0.0;
    parameter real cslope = 0.075 from (0:inf);
    parameter real gmc = 30e-3 from (0:inf);
    parameter real gmm = 30e-3 from (0:inf);
    parameter real tau = 0.0 from [0:inf);
    parameter real rx = 1e3 from (0:inf);

    // gate resistance, capacitances, and the drain's conductance at RF
    parameter real rg = 8.0 from (0:inf);
    parameter real cgs = 100e-15 from [0:inf);
    parameter real cgm = 50e-15 from [0:inf);
    parameter real cgb = 50e-15 from [0:inf);
    parameter real cgd = 3e-15 from [0:inf);
    parameter real cms = 50e-15 from [0:inf);
    parameter real cmc = 60e-15 from [0:inf);
    parameter real cmb = 60e-15 from [0:inf);
    parameter real cmd = 30e-15 from [0:inf);
    parameter real cdc = 90e-15 from [0:inf);
    parameter real ccb = 50e-15 from [0:inf);
    parameter real csb = 40e-15 from [0:inf);
    parameter real cout = 50e-15 from [0:inf);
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

    real v, knee, ich, ucas, icas;

    analog function real soft_knee;
        input u, n;
        real u, n;
        soft_knee = u / pow(1 + pow(abs(u), n), 1 / n);
    endfunction

    analog begin
        // gate
        I(g, gi) <+ V(g, gi) / rg;
        I(g, gi) <+ white_noise(4 * `P_K * $temperature * rgnoise / rg, "rg");
        I(gi, s) <+ ddt(cgs * V(gi, s));
        I(gi, m) <+ ddt(cgm * V(gi, m));
        I(gi, vss) <+ ddt(cgb * V(gi, vss));
        I(gi, d) <+ ddt(cgd * V(gi, d));
        I(gi, s) <+ flicker_noise(sig / (fnoise * fnoise), -2, "gate");

        // input cells, m to s
        v = V(gi, s) - vgs0 - body * (V(s, vss) - vs0);
        knee = soft_knee((V(d, casc) + vknee) / vsat, nknee) / soft_knee((vd0 - vc0 + vknee) / vsat, nknee)
               * (1 + lambda * (V(d, vss) - vd0));
        ich = (i0 + gm * v + gm2 * v * v + gm3 * v * v * v) * knee + gds * (V(m, s) - vm0 + vs0);
        I(m, s) <+ ich;
        I(m, s) <+ white_noise(sid, "channel");
        I(m, s) <+ ddt(cms * V(m, s));

        // cascode, d to m, its drain current lagging by tau
        ucas = V(casc, vss) - vc0 - gmm / gmc * (V(m, vss) - vm0);
        icas = cspec * pow(ln(1 + limexp((ucas - cvth) / cslope)), 2);
        I(x, vss) <+ (V(x, vss) + ddt(tau * V(x, vss))) / rx - icas;
        I(d, m) <+ V(x, vss) / rx;

        // cascode node and drain
        I(m, vss) <+ ddt(cmb * V(m, vss));
        I(m, d) <+ ddt(cmd * V(m, d));
        I(casc, m) <+ ddt(cmc * V(casc, m));
        I(casc, d) <+ ddt(cdc * V(casc, d));
        I(casc, vss) <+ ddt(ccb * V(casc, vss));
        I(s, vss) <+ ddt(csb * V(s, vss));
        I(d, vss) <+ ddt(cout * V(d, vss));

        // The channel's output conductance at 2.44 GHz is below the drain sweep's slope,
        // so gout (fitted, usually negative) corrects it from d to s, where the channel is.
        I(d, s) <+ gout * (V(d, s) - vd0 + vs0);

        // replica
        I(rep, vss) <+ ispec * pow(ln(1 + limexp((V(rep, vss) - vth) / vslope)), 2);
    end
endmodule
