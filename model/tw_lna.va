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

module tw_lna(inp, inn, outp, outn, hg, en, iref, vdd, vss);
    inout inp, inn, outp, outn, hg, en, iref, vdd, vss;
    electrical inp, inn, outp, outn, hg, en, iref, vdd, vss;
    electrical lin_p, lin_n, ltank_p, ltank_n, pole_p, pole_n;
    electrical noise_ep, noise_en, noise_up, noise_un;
    electrical wake1, wake2, wake3, wake4, wake5, wake6, wake7, wake8;

    // input admittance, G and C to vss in parallel with L and its loss r
    parameter real gin  = 25e-3  from (0:inf);
    parameter real cin  = 0.5e-12 from [0:inf);
    parameter real lin  = 8e-9   from (0:inf);
    parameter real rin  = 0.0    from [0:inf);

    // transadmittance (gm + j w cm) / (1 + j f / fp), current into the output pin
    parameter real gm   = -25e-3;
    parameter real cm   = 0.0;
    parameter real fp   = 1e12   from (0:inf);

    // output compression x (1 + (x / ilim)^2)^(-qlim), with ilim at full bias;
    // qlim = 0.5 saturates at ilim, and a smaller qlim leaves the output rising
    // as x^(1 - 2 qlim)
    parameter real ilim = 1e-3   from (0:inf);
    parameter real qlim = 0.5    from (0:0.5];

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

    // output edge, high gain: beyond vedge below vdd the cascode leaves
    // saturation, and the output takes a conductance gedge, turned on over
    // sedge
    parameter real vedge = 0.4    from (0:inf);
    parameter real gedge = 0.0    from [0:inf);
    parameter real sedge = 0.03   from (0:inf);

    // stack edge, low gain: under a large input the source node swings with
    // the output, and the stack of cascode and input device is squeezed by
    // the output's fall less the input's, the stack voltage s; beyond vstack
    // the output takes a conductance gstack, turned on over sstack
    parameter real vstack = 0.6   from (0:inf);
    parameter real gstack = 0.0   from [0:inf);
    parameter real sstack = 0.03  from (0:inf);

    // input noise two-port: series voltage en2 (V^2/Hz), and a current into
    // the pin of gcor e + ccor de/dt plus an uncorrelated part in2 (A^2/Hz)
    parameter real en2  = 0.0    from [0:inf);
    parameter real in2  = 0.0    from [0:inf);
    parameter real gcor = 0.0;
    parameter real ccor = 0.0;

    // bias: supply current ion when on; the transadmittance follows the bias
    // b as b^kgm and Gin as b^kgin
    parameter real ion  = 3e-3   from [0:inf);
    parameter real kgm  = 1.0    from [0:inf);
    parameter real kgin = 1.0    from [0:inf);

    // reference pin, rref to vss when on; the bias follows its current
    // against iref0
    parameter real rref  = 15e3   from (0:inf);
    parameter real iref0 = 50e-6  from (0:inf);

    // supply headroom: a logistic step at vhead, width shead, slope khead
    // above it, exactly 1 at the supply vfit of the fit
    parameter real vhead = 0.6    from (0:inf);
    parameter real shead = 0.05   from (0:inf);
    parameter real khead = 0.0;
    parameter real vfit  = 1.2    from (0:inf);

    // wake-up, eight equal lags of twake each after the enable edge
    parameter real twake = 10e-9  from (0:inf);

    // mode and enable pins, smooth about vdd/2
    parameter real vswing = 0.02 from (0:inf);

    real select, enable, gt, ct, lt, rt;
    real supply, reference, bias, bias_gm, bias_gin, limit, tpole;
    real stack_p, stack_n, edge_p, edge_n;
    real vin_p, vin_n, vout_p, vout_n, ilin_p, ilin_n, iout_p, iout_n;

    analog function real limiter;
        input x, l, q;
        real x, l, q;
        begin
            limiter = x * pow(1.0 + x * x / (l * l), -q);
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

    analog function real logistic;
        input x;
        real x;
        begin
            logistic = 0.5 * (1.0 + tanh(0.5 * x));
        end
    endfunction

    analog begin
        select = 0.5 * (1.0 + tanh((V(hg, vss) - 0.5 * V(vdd, vss)) / vswing));
        enable = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / vswing));
        gt = select * gt_hg + (1.0 - select) * gt_lg;
        ct = select * ct_hg + (1.0 - select) * ct_lg;
        lt = select * lt_hg + (1.0 - select) * lt_lg;
        rt = select * rt_hg + (1.0 - select) * rt_lg;

        // wake-up lags, each node's voltage the bias state it holds
        I(wake1, vss) <+ (V(wake1, vss) + twake * ddt(V(wake1, vss)) - enable) / `R_STATE;
        I(wake2, vss) <+ (V(wake2, vss) + twake * ddt(V(wake2, vss)) - V(wake1, vss)) / `R_STATE;
        I(wake3, vss) <+ (V(wake3, vss) + twake * ddt(V(wake3, vss)) - V(wake2, vss)) / `R_STATE;
        I(wake4, vss) <+ (V(wake4, vss) + twake * ddt(V(wake4, vss)) - V(wake3, vss)) / `R_STATE;
        I(wake5, vss) <+ (V(wake5, vss) + twake * ddt(V(wake5, vss)) - V(wake4, vss)) / `R_STATE;
        I(wake6, vss) <+ (V(wake6, vss) + twake * ddt(V(wake6, vss)) - V(wake5, vss)) / `R_STATE;
        I(wake7, vss) <+ (V(wake7, vss) + twake * ddt(V(wake7, vss)) - V(wake6, vss)) / `R_STATE;
        I(wake8, vss) <+ (V(wake8, vss) + twake * ddt(V(wake8, vss)) - V(wake7, vss)) / `R_STATE;

        // reference pin
        // Off, the pin is clamped about 0.6 V above vdd, as the reference
        // switch's junction to its well clamps it, so that an ideal source
        // left running does not leave the node floating. The 50 fF gives the
        // node a state of its own, without which a source that collapses at
        // vdd stalled the solver at the enable edge.
        I(iref, vss) <+ enable * V(iref, vss) / rref + 50e-15 * ddt(V(iref, vss));
        I(iref, vdd) <+ (1.0 - enable) * 10e-3 * softplus(V(iref, vdd) - 0.6, 0.03);

        // bias, relative to that of the fit
        supply = logistic((V(vdd, vss) - vhead) / shead) / logistic((vfit - vhead) / shead)
                 * softplus(1.0 + khead * (V(vdd, vss) - vfit), 0.01);
        reference = softplus(V(iref, vss), 0.01) / (rref * iref0);
        bias = V(wake8, vss) * supply * reference;
        bias_gm = pow(softplus(bias, 1e-3), kgm);
        bias_gin = pow(softplus(bias, 1e-3), kgin);
        limit = ilim * softplus(bias, 1e-3);
        I(vdd, vss) <+ ion * bias;

        // input admittance, its voltage taken behind the series noise
        vin_p = V(inp, vss) + V(noise_ep, vss);
        vin_n = V(inn, vss) + V(noise_en, vss);
        I(inp, vss) <+ bias_gin * gin * vin_p + cin * ddt(vin_p) + V(lin_p, vss) / `R_STATE;
        I(inn, vss) <+ bias_gin * gin * vin_n + cin * ddt(vin_n) + V(lin_n, vss) / `R_STATE;
        I(lin_p, vss) <+ (ddt(lin * V(lin_p, vss)) + rin * V(lin_p, vss)) / (`R_STATE * `R_STATE)
                         - vin_p / `R_STATE;
        I(lin_n, vss) <+ (ddt(lin * V(lin_n, vss)) + rin * V(lin_n, vss)) / (`R_STATE * `R_STATE)
                         - vin_n / `R_STATE;

        // input noise, series voltage on noise_e, uncorrelated current on noise_u
        I(noise_ep, vss) <+ V(noise_ep, vss) / `R_STATE;
        I(noise_en, vss) <+ V(noise_en, vss) / `R_STATE;
        I(noise_ep, vss) <+ white_noise(en2 / (`R_STATE * `R_STATE), "input");
        I(noise_en, vss) <+ white_noise(en2 / (`R_STATE * `R_STATE), "input");
        I(noise_up, vss) <+ V(noise_up, vss) / `R_STATE;
        I(noise_un, vss) <+ V(noise_un, vss) / `R_STATE;
        I(noise_up, vss) <+ white_noise(in2, "input current");
        I(noise_un, vss) <+ white_noise(in2, "input current");
        I(inp, vss) <+ gcor * V(noise_ep, vss) + ccor * ddt(V(noise_ep, vss)) + V(noise_up, vss) / `R_STATE;
        I(inn, vss) <+ gcor * V(noise_en, vss) + ccor * ddt(V(noise_en, vss)) + V(noise_un, vss) / `R_STATE;

        // transadmittance through its pole
        tpole = 1.0 / (2.0 * `M_PI * fp);
        I(pole_p, vss) <+ (V(pole_p, vss) + tpole * ddt(V(pole_p, vss)) - vin_p) / `R_STATE;
        I(pole_n, vss) <+ (V(pole_n, vss) + tpole * ddt(V(pole_n, vss)) - vin_n) / `R_STATE;
        ilin_p = bias_gm * (gm * V(pole_p, vss) + cm * ddt(V(pole_p, vss)));
        ilin_n = bias_gm * (gm * V(pole_n, vss) + cm * ddt(V(pole_n, vss)));

        // output compression
        iout_p = limiter(ilin_p, limit, qlim);
        iout_n = limiter(ilin_n, limit, qlim);
        I(outp, vss) <+ iout_p;
        I(outn, vss) <+ iout_n;

        // the pair's current leaves the source too, so its source current
        // is limited with it
        I(inp, vss) <+ ilin_p - iout_p;
        I(inn, vss) <+ ilin_n - iout_n;

        // output admittance, tank, output edge and stack edge
        vout_p = V(outp, vdd);
        vout_n = V(outn, vdd);
        stack_p = vout_p - V(inp, vss);
        stack_n = vout_n - V(inn, vss);
        edge_p = -select * gedge * softplus(-vout_p - vedge, sedge)
                 - (1.0 - select) * gstack * softplus(-stack_p - vstack, sstack);
        edge_n = -select * gedge * softplus(-vout_n - vedge, sedge)
                 - (1.0 - select) * gstack * softplus(-stack_n - vstack, sstack);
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
