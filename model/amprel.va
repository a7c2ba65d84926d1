`include "constants.vams"
`include "disciplines.vams"

module amprel_rx_model(in, ibias, vdd, vss, rst_n, ldo_en, stop_en, stop, mask, ovl);
    inout in, ibias, vdd, vss, rst_n, ldo_en, stop_en, stop, mask, ovl;
    electrical in, ibias, vdd, vss, rst_n, ldo_en, stop_en, stop, mask, ovl;
    electrical rise_noise, low1, low2, gain1, pair1, slope1, pair2, slope2, pole, shaper;
    electrical shaper_out, kick1, kick2, settle, delay, gates, one_shot, elapsed, clear, latch;
    electrical overload, flag_timer, flag;

    // Defaults are the tt figures of the model testbench on the extracted core
    // (signoff sim signoff/amprel.toml model --corner tt), and each comment names its run.

    // input stage
    parameter real rin = 450 from (0:inf);                // ohm, ac run
    parameter real cin = 54.37f from [0:inf);             // F, ac run
    parameter real vin_rest = 0.5206;                     // V, ac run operating point
    parameter real in_white = 4.247p from [0:inf);        // A/sqrt(Hz), noise run
    parameter real in_flicker = 12.59p from [0:inf);      // A/sqrt(Hz) at 1 MHz, noise run
    parameter real in_rise = 13.08p from [0:inf);         // A/sqrt(Hz) at 1 GHz, rising with frequency, noise run

    // transimpedance to the shaper input
    parameter real tz = 115.5k from (0:inf);              // ohm, ac run
    parameter real f_low1 = 2.096M from (0:inf);          // Hz, ac run
    parameter real f_low2 = 2.096M from (0:inf);          // Hz, ac run
    parameter real f_zero = 88.79M from (0:inf);          // Hz, ac run
    parameter real f_pair1 = 238.7M from (0:inf);         // Hz, ac run
    parameter real q_pair1 = 0.7345 from (0:inf);         // ac run
    parameter real f_pair2 = 1.016G from (0:inf);         // Hz, ac run
    parameter real q_pair2 = 0.7224 from (0:inf);         // ac run
    parameter real f_pole = 149.3M from (0:inf);          // Hz, ac run
    parameter real v_limit = 2.567 from (0:inf);          // V, gain 1 saturated in the wake run, at the shaper input
    parameter real v_rest = 0.3636;                       // V, ac run operating point
    parameter real v_top = 1.404;                         // V, VLDO in the ac run operating point
    parameter real expansion = -0.0334 from [-0.5:5];     // 1/V, calibration run against the linear model run

    // shaper output and its kick
    parameter real v_switch = 0.67;                       // V, calibration and last core threshold runs
    parameter real w_switch = 0.2104 from (0:inf);        // V, calibration and last core threshold runs
    parameter real t_shaper = 0.3568n from (0:inf);       // s, calibration and last core threshold runs
    parameter real knee = 0.1256 from (0:inf);            // calibration and last core threshold runs
    parameter real kick = 0.06704 from [0:1);             // last core threshold run against the unkicked model run
    parameter real t_kick = 0.2509n from (0:inf);         // s, last core threshold run against the unkicked model run
    parameter real t_kick_decay = 2.509n from (0:inf);    // s, last core threshold run against the unkicked model run

    // stop
    parameter real t_rise = 0.8777n from (0:inf);         // s, calibration and core threshold runs
    parameter real t_fall = 1.149n from (0:inf);          // s, calibration and core threshold runs
    parameter real t_gates = 0.1539n from (0:inf);        // s, calibration and core threshold runs
    parameter real t_floor = 2.437n from (0:inf);         // s, core threshold runs
    parameter real t_settle = 729.8n from (0:inf);        // s, wake run
    parameter real t_clear = 24.4n from (0:inf);          // s, wake run

    // overload flag
    // i_ovl lies between the 70 uA return that left OVL low and the 100 uA return that set it in
    // the tt walk sweep of the extracted core, and no run of the model testbench measures it.
    parameter real i_ovl = 83.67u from (0:inf);           // A, walk sweep at tt
    parameter real t_ovl_hold = 4.94n from (0:inf);       // s, calibration run, 300 uA return

    // supply and bias pins
    parameter real i_active = 426.7u from [0:inf);        // A, wake run
    parameter real r_bias = 75.48k from (0:inf);          // ohm, ac run operating point

    // internal nodes are 1 mS conductances, with a capacitance of tau times that
    localparam real g0 = 1e-3;
    localparam real c_latch = 1e-12;
    localparam real t_fast = 0.1e-9;
    localparam real v_logic = 0.05;
    localparam real r_out = 100;
    localparam real stop_knee = 0.05;
    localparam real leak = 0.02;

    real supply, half, reset_on, ldo_on, stop_on, signal, x, high_pass, ratio, limited, w1, w2, expanded;
    real kicked, pull_down, settled, active, delayed, expired, set, held, t_expire, idle, target, rate, forced, open;
    real over, busy, t_release, released, flag_set, flag_clear;

    // a stage's output restored to a logic level
    analog function real sharp;
        input level;
        real level;
        sharp = 0.5 * (1 + tanh((level - 0.5) / 0.02));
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

        // shaper input, expanded and clipped at the rails, with the kick of the shaper output
        // Gain 2 rests low, where its loop gain is smallest, so it gains as its output rises.
        // The clip is of sixth order, because the stages stay nearly linear to about two thirds
        // of the swing and then compress within a few microamperes.
        kicked = kick * (V(kick1) - V(kick2));
        if (V(pole) > 0) begin
            expanded = V(pole) * (1 + expansion * V(pole));
            ratio = expanded * expanded / ((v_top - v_rest) * (v_top - v_rest));
            I(shaper) <+ g0 * (V(shaper) - v_rest - expanded / pow(1 + ratio * ratio * ratio, 1.0 / 6) - kicked);
        end else
            I(shaper) <+ g0 * (V(shaper) - v_rest - v_rest * tanh(V(pole) / v_rest) - kicked);

        // shaper output, 1 idle to 0 active
        // Each side slews at the rate set by its drive and stops within knee of its rail. The
        // small linear leak keeps the slope of both slewed nodes from vanishing off their rails,
        // where Newton would otherwise step far out in the operating point.
        pull_down = 0.5 * (1 + tanh((V(shaper) - v_switch) / w_switch));
        I(shaper_out) <+ g0 * (t_shaper * ddt(V(shaper_out)) - (1 - pull_down) * tanh((1 - V(shaper_out)) / knee)
            + pull_down * tanh(V(shaper_out) / knee) - leak * (1 - pull_down - V(shaper_out)));

        // kick, the fall of the output coupled back onto the shaper input, band-passed
        // It is regenerative, so a return that has just reached the switching point is carried through.
        I(kick1) <+ g0 * (V(kick1) - v_top * (1 - V(shaper_out)));
        I(kick1) <+ g0 * t_kick * ddt(V(kick1));
        I(kick2) <+ g0 * (V(kick2) - V(kick1));
        I(kick2) <+ g0 * t_kick_decay * ddt(V(kick2));

        // held active until settled after LDO_EN
        // The settle node follows LDO_EN with a time constant of t_settle and counts as settled
        // at 1 - 1/e, which it reaches t_settle after the rise. It drops at once with LDO_EN.
        // The threshold is narrow, about 1 ns of the node's rise, so the mask opens within a
        // stop delay of t_settle rather than ramping open over tens of nanoseconds.
        I(settle) <+ g0 * (V(settle) - ldo_on) * (1 + 1e3 * (1 - ldo_on));
        I(settle) <+ g0 * t_settle * ddt(V(settle));
        settled = 0.5 * (1 + tanh((V(settle) - (1 - exp(-1))) / 0.0005));
        active = 1 - V(shaper_out) * settled;

        // stop delay, a node slewed up by the active output and down by the idle one, then a lag
        // The slewed node loses every output pulse too short to carry it past half way, as the
        // slow delayed copy of amprel_stop does, and the lag stands for the gates behind it.
        I(delay) <+ g0 * (ddt(V(delay))
            - 0.5 * (active * tanh((1 - V(delay)) / stop_knee) + leak * (active - V(delay))) / t_rise
            + 0.5 * (1 - active) * tanh(V(delay) / stop_knee) / t_fall);
        I(gates) <+ g0 * (ddt(V(gates)) - `M_LN2 / t_gates * (sharp(V(delay)) - V(gates)));
        delayed = sharp(V(gates));

        // width floor, a one-shot from the rise of the delayed copy
        // The timer runs out one latch delay before t_floor, so STOP falls at t_floor.
        t_expire = max(t_floor - `M_LN2 * t_fast, 0.1 * t_fast);
        expired = 0.5 * (1 + tanh((V(elapsed) - 1) / 0.02));
        // Left undriven, the latch snaps to the nearer rail, so a runt never leaves it half set.
        set = delayed * (1 - expired);
        I(one_shot) <+ c_latch * ddt(V(one_shot));
        I(one_shot) <+ -c_latch / t_fast * (set * (1 - V(one_shot)) - expired * V(one_shot)
            + (1 - set) * (1 - expired) * (sharp(V(one_shot)) - V(one_shot)));
        held = delayed + (1 - delayed) * sharp(V(one_shot));
        I(elapsed) <+ g0 * (ddt(V(elapsed)) - held * (2 - V(elapsed)) * `M_LN2 / t_expire
            + (1 - held) * V(elapsed) / t_fast);

        // clear, at once by RST_N or LDO_EN low, after t_clear by STOP_EN low
        target = 1 - (1 - reset_on) * ldo_on * stop_on;
        rate = (1 - (1 - reset_on) * ldo_on) / t_fast
            + (1 - reset_on) * ldo_on * (stop_on / t_fast + (1 - stop_on) * `M_LN2 / t_clear);
        I(clear) <+ c_latch * ddt(V(clear));
        I(clear) <+ -c_latch * rate * (target - V(clear));
        forced = 0.5 * (1 + tanh((V(clear) - 0.5) / 0.05));

        // mask latch, written only while the shaper and STOP are both idle
        idle = (1 - active) * (1 - held);
        I(latch) <+ c_latch * ddt(V(latch));
        I(latch) <+ -c_latch / t_fast * idle * (stop_on - V(latch));
        I(latch) <+ c_latch / t_fast * forced * V(latch);
        I(latch) <+ 1e-15 * V(latch);
        open = 0.5 * (1 + tanh((V(latch) - 0.5) / 0.05)) * (1 - forced);

        // overload flag
        // The input current is copied onto a node of its own, for the same reason as gain 1's limit.
        I(overload) <+ g0 * (V(overload) - signal / i_ovl);
        over = 0.5 * (1 + tanh((V(overload) - 1) / 0.05));
        // The flag follows the held STOP ahead of the mask gate, as the latch of amprel_stop does.
        // Its timer restarts while the return is over i_ovl or STOP is held, and runs out one latch
        // delay early, so OVL falls t_ovl_hold after STOP.
        busy = 1 - (1 - over) * (1 - held);
        t_release = max(t_ovl_hold - `M_LN2 * t_fast, 0.1 * t_fast);
        I(flag_timer) <+ g0 * (ddt(V(flag_timer)) - (1 - busy) * (2 - V(flag_timer)) * `M_LN2 / t_release
            + busy * V(flag_timer) / t_fast);
        released = 0.5 * (1 + tanh((V(flag_timer) - 1) / 0.02));
        flag_set = ldo_on * over;
        flag_clear = (1 - flag_set) * (1 - ldo_on * (1 - released));
        I(flag) <+ c_latch * ddt(V(flag));
        I(flag) <+ -c_latch / t_fast * (flag_set * (1 - V(flag)) - flag_clear * V(flag)
            + (1 - flag_set) * (1 - flag_clear) * (sharp(V(flag)) - V(flag)));

        // outputs
        I(stop, vss) <+ (V(stop, vss) - supply * open * held) / r_out;
        I(mask, vss) <+ (V(mask, vss) - supply * open) / r_out;
        I(ovl, vss) <+ (V(ovl, vss) - supply * sharp(V(flag))) / r_out;

        // supply and bias
        I(vdd, vss) <+ i_active * ldo_on;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;
    end
endmodule
