// -----------------------------------------------------------------------------
// tw_lna.va  Thorn-wren LNA behavioural model, both gain ranges
// -----------------------------------------------------------------------------
// Each half is the differential-mode half circuit of the amplifier. Every
// parameter is per side and comes from block runs at the same corner; the mixer
// load stays outside, in the testbench.

`include "constants.vams"
`include "disciplines.vams"

// Inductors are gyrated onto a state node whose voltage is the inductor current
// times R_STATE, so the model needs no branch-current probes.
`define R_STATE 1.0e3

module tw_lna(inp, inn, outp, outn, hg, vdd, vss);
    inout inp, inn, outp, outn, hg, vdd, vss;
    electrical inp, inn, outp, outn, hg, vdd, vss;
    electrical lin_p, lin_n, ltank_p, ltank_n, en_p, en_n;

    // input admittance, G and C to vss in parallel with L and its loss r
    parameter real gin  = 25e-3  from (0:inf);
    parameter real cin  = 0.5e-12 from [0:inf);
    parameter real lin  = 8e-9   from (0:inf);
    parameter real rin  = 0.0    from [0:inf);

    // transadmittance Y21 = gm + j w cm, current into the output pin
    parameter real gm   = -25e-3;
    parameter real cm   = 0.0;
    // input-side third order: i = ilin (1 + k3in ilin^2)
    parameter real k3in = 0.0;

    // output admittance Y22 of the input stage
    parameter real g22  = 0.0;
    parameter real c22  = 0.0;

    // tank per range, G and C to vdd in parallel with L and its loss r
    parameter real gt_hg = 1.5e-3 from (0:inf);
    parameter real ct_hg = 0.2e-12;
    parameter real lt_hg = 15e-9  from (0:inf);
    parameter real rt_hg = 0.0    from [0:inf);
    parameter real gt_lg = 5e-3   from (0:inf);
    parameter real ct_lg = 0.2e-12;
    parameter real lt_lg = 15e-9  from (0:inf);
    parameter real rt_lg = 0.0    from [0:inf);

    // output edge: beyond vedge below vdd the cascode leaves saturation, and
    // the output takes a conductance gedge, turned on over sedge
    parameter real vedge = 0.4    from (0:inf);
    parameter real gedge = 0.0    from [0:inf);
    parameter real sedge = 0.03   from (0:inf);

    // input-stage noise referred to the port voltage, V^2/Hz a side
    parameter real en2  = 0.0    from [0:inf);

    // range select, smooth about vdd/2
    parameter real vswing = 0.02 from (0:inf);

    real select, gt, ct, lt, rt;
    real edge_p, edge_n;
    real vin_p, vin_n, vout_p, vout_n, ilin_p, ilin_n;

    // x (1 + k x^2), held at its peak beyond it when k is negative, so that a
    // large input saturates instead of turning the gain round
    analog function real cubic;
        input x, k;
        real x, k;
        real peak;
        begin
            cubic = x * (1.0 + k * x * x);
            if (k < 0.0) begin
                peak = sqrt(-1.0 / (3.0 * k));
                if (x > peak)
                    cubic = 2.0 / 3.0 * peak;
                else if (x < -peak)
                    cubic = -2.0 / 3.0 * peak;
            end
        end
    endfunction

    // s ln(1 + exp(x / s)), written so that neither branch overflows
    analog function real softplus;
        input x, s;
        real x, s;
        begin
            if (x > 0.0)
                softplus = x + s * ln(1.0 + exp(-x / s));
            else
                softplus = s * ln(1.0 + exp(x / s));
        end
    endfunction

    analog begin
        select = 0.5 * (1.0 + tanh((V(hg, vss) - 0.5 * V(vdd, vss)) / vswing));
        gt = select * gt_hg + (1.0 - select) * gt_lg;
        ct = select * ct_hg + (1.0 - select) * ct_lg;
        lt = select * lt_hg + (1.0 - select) * lt_lg;
        rt = select * rt_hg + (1.0 - select) * rt_lg;

        // input admittance
        I(inp, vss) <+ gin * V(inp, vss) + cin * ddt(V(inp, vss)) + V(lin_p, vss) / `R_STATE;
        I(inn, vss) <+ gin * V(inn, vss) + cin * ddt(V(inn, vss)) + V(lin_n, vss) / `R_STATE;
        I(lin_p, vss) <+ (ddt(lin * V(lin_p, vss)) + rin * V(lin_p, vss)) / (`R_STATE * `R_STATE)
                         - V(inp, vss) / `R_STATE;
        I(lin_n, vss) <+ (ddt(lin * V(lin_n, vss)) + rin * V(lin_n, vss)) / (`R_STATE * `R_STATE)
                         - V(inn, vss) / `R_STATE;

        // input noise, a 1 kohm node carrying en2
        I(en_p, vss) <+ V(en_p, vss) / `R_STATE;
        I(en_n, vss) <+ V(en_n, vss) / `R_STATE;
        I(en_p, vss) <+ white_noise(en2 / (`R_STATE * `R_STATE), "input");
        I(en_n, vss) <+ white_noise(en2 / (`R_STATE * `R_STATE), "input");

        // transadmittance and input-side compression
        vin_p = V(inp, vss) + V(en_p, vss);
        vin_n = V(inn, vss) + V(en_n, vss);
        ilin_p = gm * vin_p + cm * ddt(vin_p);
        ilin_n = gm * vin_n + cm * ddt(vin_n);
        I(outp, vss) <+ cubic(ilin_p, k3in);
        I(outn, vss) <+ cubic(ilin_n, k3in);

        // the pair's current leaves the source too, so its source current
        // compresses with it
        I(inp, vss) <+ ilin_p - cubic(ilin_p, k3in);
        I(inn, vss) <+ ilin_n - cubic(ilin_n, k3in);

        // output admittance, tank and output edge
        vout_p = V(outp, vdd);
        vout_n = V(outn, vdd);
        edge_p = -gedge * softplus(-vout_p - vedge, sedge);
        edge_n = -gedge * softplus(-vout_n - vedge, sedge);
        I(outp, vdd) <+ (g22 + gt) * vout_p + ddt((c22 + ct) * vout_p) + edge_p
                        + V(ltank_p, vss) / `R_STATE;
        I(outn, vdd) <+ (g22 + gt) * vout_n + ddt((c22 + ct) * vout_n) + edge_n
                        + V(ltank_n, vss) / `R_STATE;
        I(ltank_p, vss) <+ (ddt(lt * V(ltank_p, vss)) + rt * V(ltank_p, vss)) / (`R_STATE * `R_STATE)
                           - vout_p / `R_STATE;
        I(ltank_n, vss) <+ (ddt(lt * V(ltank_n, vss)) + rt * V(ltank_n, vss)) / (`R_STATE * `R_STATE)
                           - vout_n / `R_STATE;

        // tank noise, thermal at the circuit temperature, of G and of Ld's loss
        I(outp, vdd) <+ white_noise(4.0 * `P_K * $temperature * gt, "tank");
        I(outn, vdd) <+ white_noise(4.0 * `P_K * $temperature * gt, "tank");
        I(ltank_p, vss) <+ white_noise(4.0 * `P_K * $temperature * rt / (`R_STATE * `R_STATE), "ld");
        I(ltank_n, vss) <+ white_noise(4.0 * `P_K * $temperature * rt / (`R_STATE * `R_STATE), "ld");
    end
endmodule
