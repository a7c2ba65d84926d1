`include "constants.vams"
`include "disciplines.vams"

module amprel_rx_model(in, ibias, vdd, vss, rst_n, ldo_en, stop_en, stop, mask);
    inout in, ibias, vdd, vss, rst_n, ldo_en, stop_en, stop, mask;
    electrical in, ibias, vdd, vss, rst_n, ldo_en, stop_en, stop, mask;
    electrical rise_noise, low1, low2, gain1, pair1, slope1, pair2, slope2, pole, shaper;
    electrical settle, delay1, delay2, delay3, delay4, clear, latch;

    // Defaults are the tt figures of the model testbench on the extracted core
    // (signoff sim signoff/amprel.toml model --corner tt), and each comment names its run.

    // input stage
    parameter real rin = 450 from (0:inf);                // ohm, ac run
    parameter real cin = 34.31f from [0:inf);             // F, ac run
    parameter real vin_rest = 0.5206;                     // V, ac run operating point
    parameter real in_white = 4.244p from [0:inf);        // A/sqrt(Hz), noise run
    parameter real in_flicker = 12.6p from [0:inf);       // A/sqrt(Hz) at 1 MHz, noise run
    parameter real in_rise = 12.61p from [0:inf);         // A/sqrt(Hz) at 1 GHz, rising with frequency, noise run

    // transimpedance to the shaper input
    parameter real tz = 115.5k from (0:inf);              // ohm, ac run
    parameter real f_low1 = 2.096M from (0:inf);          // Hz, ac run
    parameter real f_low2 = 2.096M from (0:inf);          // Hz, ac run
    parameter real f_zero = 90.46M from (0:inf);          // Hz, ac run
    parameter real f_pair1 = 238.2M from (0:inf);         // Hz, ac run
    parameter real q_pair1 = 0.7236 from (0:inf);         // ac run
    parameter real f_pair2 = 1.063G from (0:inf);         // Hz, ac run
    parameter real q_pair2 = 0.6866 from (0:inf);         // ac run
    parameter real f_pole = 158.2M from (0:inf);          // Hz, ac run
    parameter real v_limit = 2.567 from (0:inf);          // V, gain 1 saturated in the wake run, at the shaper input
    parameter real v_rest = 0.3636;                       // V, ac run operating point
    parameter real v_top = 1.404;                         // V, VLDO in the ac run operating point
    parameter real expansion = -0.03107 from [-0.5:5];    // 1/V, calibration run against the linear model run

    // shaper and stop
    parameter real v_trip = 0.7997;                       // V, calibration run
    parameter real t_rise = 1.282n from (0:inf);          // s, calibration run
    parameter real t_fall = 1.683n from (0:inf);          // s, calibration run
    parameter real t_settle = 729.2n from (0:inf);        // s, wake run
    parameter real t_clear = 23.95n from (0:inf);         // s, wake run

    // supply and bias pins
    parameter real i_active = 426.7u from [0:inf);        // A, wake run
    parameter real r_bias = 75.48k from (0:inf);          // ohm, ac run operating point

    // internal nodes are 1 mS conductances, with a capacitance of tau times that
    localparam real g0 = 1e-3;
    localparam real c_latch = 1e-12;
    localparam real t_fast = 0.1e-9;
    localparam real v_logic = 0.05;
    localparam real v_soft = 0.005;
    localparam real r_out = 100;

    real supply, half, reset_on, ldo_on, stop_on, signal, x, high_pass, ratio, limited, w1, w2, expanded;
    real compare, settled, active, stage1, stage2, stage3, delayed, idle, target, rate, forced, open;

    // a stage's output restored to a logic level
    analog function real sharp;
        input level;
        real level;
        sharp = 0.5 * (1 + tanh((level - 0.5) / 0.02));
    endfunction

    // rate of one delay stage, the rise or the fall delay by the direction it moves in
    // A step through a stage reaches its half point after ln 2 time constants.
    analog function real stage_rate;
        input target, state, rise, fall;
        real target, state, rise, fall, towards_fall;
        begin
            towards_fall = 0.5 * (1 - tanh((target - state) / 0.02));
            stage_rate = 4 * `M_LN2 / (rise + (fall - rise) * towards_fall);
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        half = 0.5 * supply;
        reset_on = 0.5 * (1 - tanh((V(rst_n, vss) - half) / v_logic));
        ldo_on = 0.5 * (1 + tanh((V(ldo_en, vss) - half) / v_logic));
        stop_on = 0.5 * (1 + tanh((V(stop_en, vss) - half) / v_logic));

        // input node, whose current alone drives the chain
        signal = (V(in, vss) - vin_rest) / rin + cin * ddt(V(in, vss));
        I(in, vss) <+ signal;
        I(in, vss) <+ white_noise(in_white * in_white, "in_white");
        I(in, vss) <+ flicker_noise(in_flicker * in_flicker * 1e6, 1, "in_flicker");
        // noise rising with frequency, a white noise voltage differentiated into the input
        I(rise_noise) <+ g0 * V(rise_noise);
        I(rise_noise) <+ white_noise(g0 * g0, "in_rise");
        I(in, vss) <+ in_rise / (`M_TWO_PI * 1e9) * ddt(V(rise_noise));

        // two low cut-offs
        x = tz * signal;
        I(low1) <+ g0 * (V(low1) - x);
        I(low1) <+ g0 / (`M_TWO_PI * f_low1) * ddt(V(low1));
        I(low2) <+ g0 * (V(low2) - (x - V(low1)));
        I(low2) <+ g0 / (`M_TWO_PI * f_low2) * ddt(V(low2));
        high_pass = x - V(low1) - V(low2);

        // gain 1 saturated
        // The limit acts on a node of its own, because OpenVAF cannot split a nonlinear function of
        // an expression that holds ddt into its resistive and reactive parts, and Newton then fails.
        I(gain1) <+ g0 * (V(gain1) - high_pass);
        ratio = V(gain1) * V(gain1) / (v_limit * v_limit);
        limited = V(gain1) / pow(1 + ratio * ratio * ratio, 1.0 / 6);

        // complex pair with a zero, second pair, real pole
        w1 = `M_TWO_PI * f_pair1;
        I(pair1) <+ g0 * (ddt(V(pair1)) / w1 - V(slope1));
        I(slope1) <+ g0 * (ddt(V(slope1)) / w1 + V(slope1) / q_pair1 + V(pair1) - limited);
        w2 = `M_TWO_PI * f_pair2;
        I(pair2) <+ g0 * (ddt(V(pair2)) / w2 - V(slope2));
        I(slope2) <+ g0 * (ddt(V(slope2)) / w2 + V(slope2) / q_pair2 + V(pair2)
            - (V(pair1) + V(slope1) * f_pair1 / f_zero));
        I(pole) <+ g0 * (V(pole) - V(pair2));
        I(pole) <+ g0 / (`M_TWO_PI * f_pole) * ddt(V(pole));

        // shaper input, expanded and clipped at the rails
        // Gain 2 rests low, where its loop gain is smallest, so it gains as its output rises.
        // The clip is of sixth order, because the stages stay nearly linear to about two thirds
        // of the swing and then compress within a few microamperes.
        if (V(pole) > 0) begin
            expanded = V(pole) * (1 + expansion * V(pole));
            ratio = expanded * expanded / ((v_top - v_rest) * (v_top - v_rest));
            I(shaper) <+ g0 * (V(shaper) - v_rest - expanded / pow(1 + ratio * ratio * ratio, 1.0 / 6));
        end else
            I(shaper) <+ g0 * (V(shaper) - v_rest - v_rest * tanh(V(pole) / v_rest));
        compare = 0.5 * (1 + tanh((V(shaper) - v_trip) / v_soft));

        // held active until settled after LDO_EN
        // The settle node follows LDO_EN with a time constant of t_settle and counts as settled
        // at 1 - 1/e, which it reaches t_settle after the rise. It drops at once with LDO_EN.
        I(settle) <+ g0 * (V(settle) - ldo_on) * (1 + 1e3 * (1 - ldo_on));
        I(settle) <+ g0 * t_settle * ddt(V(settle));
        settled = 0.5 * (1 + tanh((V(settle) - (1 - exp(-1))) / 0.005));
        active = compare + (1 - compare) * (1 - settled);

        // shaper delay, four stages each restored by a tanh
        // A plain chain of poles would swallow returns that are just above the trip point and
        // raise the threshold, so each stage passes on a sharpened copy and only pulses shorter
        // than one stage delay are lost.
        stage1 = sharp(V(delay1));
        stage2 = sharp(V(delay2));
        stage3 = sharp(V(delay3));
        I(delay1) <+ g0 * (ddt(V(delay1)) - stage_rate(active, V(delay1), t_rise, t_fall) * (active - V(delay1)));
        I(delay2) <+ g0 * (ddt(V(delay2)) - stage_rate(stage1, V(delay2), t_rise, t_fall) * (stage1 - V(delay2)));
        I(delay3) <+ g0 * (ddt(V(delay3)) - stage_rate(stage2, V(delay3), t_rise, t_fall) * (stage2 - V(delay3)));
        I(delay4) <+ g0 * (ddt(V(delay4)) - stage_rate(stage3, V(delay4), t_rise, t_fall) * (stage3 - V(delay4)));
        delayed = sharp(V(delay4));

        // clear, at once by RST_N or LDO_EN low, after t_clear by STOP_EN low
        target = 1 - (1 - reset_on) * ldo_on * stop_on;
        rate = (1 - (1 - reset_on) * ldo_on) / t_fast
            + (1 - reset_on) * ldo_on * (stop_on / t_fast + (1 - stop_on) * `M_LN2 / t_clear);
        I(clear) <+ c_latch * ddt(V(clear));
        I(clear) <+ -c_latch * rate * (target - V(clear));
        forced = 0.5 * (1 + tanh((V(clear) - 0.5) / 0.05));

        // mask latch, written only while the comparator and its delayed copy are idle
        idle = (1 - active) * (1 - delayed);
        I(latch) <+ c_latch * ddt(V(latch));
        I(latch) <+ -c_latch / t_fast * idle * (stop_on - V(latch));
        I(latch) <+ c_latch / t_fast * forced * V(latch);
        I(latch) <+ 1e-15 * V(latch);
        open = 0.5 * (1 + tanh((V(latch) - 0.5) / 0.05)) * (1 - forced);

        // outputs
        I(stop, vss) <+ (V(stop, vss) - supply * open * delayed) / r_out;
        I(mask, vss) <+ (V(mask, vss) - supply * open) / r_out;

        // supply and bias
        I(vdd, vss) <+ i_active * ldo_on;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;
    end
endmodule
