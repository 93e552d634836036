// Real-number model of the lucamux input path, from the pins to the buffer output.
`timescale 1ns / 1ps

// The defaults are the figures of tools/model_bench.tcl at the typical corner. Every parameter can be
// overridden at run time by a plusarg of its lower-case name with a model_ prefix (+model_k_up=1.4e7),
// which then applies to every instance.
module lucamux_model #(
    parameter real VOS      = 0.0,      // V, out minus the selected input once settled
    parameter real K_UP     = 1.35e7,   // rad/s, loop gain factor near the top of the range
    parameter real P2_UP    = 3.56e7,   // rad/s, second pole near the top of the range
    parameter real K_DOWN   = 1.33e7,   // rad/s, near the bottom of the range
    parameter real P2_DOWN  = 3.61e7,   // rad/s
    parameter real SR       = 0.89e6,   // V/s
    parameter real R_SOURCE = 10.0e3,   // Ohm, each pin's source
    parameter real R_SWITCH = 6.31e3,   // Ohm, pad resistor and closed T-switch near 0.40 V
    parameter real C_INPUT  = 0.3e-12,  // F, buffer input node
    parameter real G_BIAS   = 0.2220,   // bias divider ratio, tap over the line's source
    parameter real R_BIAS   = 196.2e3,  // Ohm, divider's Thevenin resistance at tap, the line's source included
    parameter real C_BIAS   = 246e-15,  // F, input node, t_in and tap together, as the closed divider drives them
    parameter real C_TAP    = 102e-15,  // F, the part of C_BIAS that follows the line while the channel is open
    parameter real C_PUSH   = 44.4e-15, // F, input pair's coupling from out onto the input node at balance
    parameter real E_PUSH   = 94.4e-3,  // V, differential input at which that coupling is down to sech^2(1), 42%
    parameter real SAG_RATE = 6.82e4,   // V/s, growth of the load mirror's error, input-referred, while out slews down
    parameter real TAU_SAG  = 35.9e-9   // s, the mirror's recovery once the slew ends
) (
    input  real        in0, in1, in2, in3,
    input  real        ebias,   // bias line at its source
    input  logic [4:0] on,      // on[k] closes channel k, on[4] the bias channel
    input  logic       pd,
    output real        out
);
    localparam real STEP_NS   = 1.0;
    localparam real STEP      = STEP_NS * 1.0e-9;   // s, fixed integration step
    localparam real MID_RANGE = 0.275;              // V, centre of the 0.15 to 0.40 V input range

    real vos, k_up, p2_up, k_down, p2_down, slew_rate, r_source, r_switch, c_input;
    real g_bias, r_bias, c_bias, c_tap, c_push, e_push, sag_rate, tau_sag;
    real k, p2;          // the set in use
    real vin;            // buffer input node
    real rate;           // d(out)/dt, after the second pole
    real level;          // buffer output while active
    real tap;            // divider tap
    real sag;            // load mirror's error, referred to the input
    real push;           // current that the input pair pushes onto the input node
    logic bias_closed;   // on[4] at the last active update
    real pins [0:3];
    real conductance, capacitance, target, decay_middle, vin_start, tap_decay, sag_decay;

    // EQUATIONS
    function automatic real slew_limit(real drive);
        return drive > slew_rate ? slew_rate : (drive < -slew_rate ? -slew_rate : drive);
    endfunction

    // e = vin + vos - out
    // d(rate)/dt = p2 (clamp(K (e - sag), -SR, +SR) - rate)
    // d(out)/dt = rate
    function automatic real rate_slope(real input_node, real output_node, real rate_now);
        return p2 * (slew_limit(k * (input_node + vos - sag - output_node)) - rate_now);
    endfunction

    // push = C_PUSH sech^2(e / E_PUSH) d(out)/dt
    function automatic real pair_push(real input_node, real output_node, real rate_now);
        real window;
        window = 1.0 / $cosh((input_node + vos - output_node) / e_push);
        return c_push * window * window * rate_now;
    endfunction

    // d(sag)/dt = SAG_RATE while K e < -SR, and -sag / TAU_SAG otherwise
    function automatic real sag_after_step(real input_node, real output_node);
        return k * (input_node + vos - output_node) < -slew_rate ? sag + sag_rate * STEP : sag * sag_decay;
    endfunction

    // Classical RK4 over one step, with the input node exact at the start, middle and end
    task automatic advance_loop(real vin_first, real vin_middle, real vin_last);
        real level_slope [1:4];
        real rate_change [1:4];
        level_slope[1] = rate;
        rate_change[1] = rate_slope(vin_first, level, rate);
        level_slope[2] = rate + 0.5 * STEP * rate_change[1];
        rate_change[2] = rate_slope(vin_middle, level + 0.5 * STEP * level_slope[1], level_slope[2]);
        level_slope[3] = rate + 0.5 * STEP * rate_change[2];
        rate_change[3] = rate_slope(vin_middle, level + 0.5 * STEP * level_slope[2], level_slope[3]);
        level_slope[4] = rate + STEP * rate_change[3];
        rate_change[4] = rate_slope(vin_last, level + STEP * level_slope[3], level_slope[4]);
        level += STEP / 6.0 * (level_slope[1] + 2.0 * level_slope[2] + 2.0 * level_slope[3] + level_slope[4]);
        rate += STEP / 6.0 * (rate_change[1] + 2.0 * rate_change[2] + 2.0 * rate_change[3] + rate_change[4]);
    endtask

    initial begin
        // PARAMETERS
        vos = VOS;
        k_up = K_UP;
        p2_up = P2_UP;
        k_down = K_DOWN;
        p2_down = P2_DOWN;
        slew_rate = SR;
        r_source = R_SOURCE;
        r_switch = R_SWITCH;
        c_input = C_INPUT;
        g_bias = G_BIAS;
        r_bias = R_BIAS;
        c_bias = C_BIAS;
        c_tap = C_TAP;
        c_push = C_PUSH;
        e_push = E_PUSH;
        sag_rate = SAG_RATE;
        tau_sag = TAU_SAG;
        void'($value$plusargs("model_vos=%f", vos));
        void'($value$plusargs("model_k_up=%f", k_up));
        void'($value$plusargs("model_p2_up=%f", p2_up));
        void'($value$plusargs("model_k_down=%f", k_down));
        void'($value$plusargs("model_p2_down=%f", p2_down));
        void'($value$plusargs("model_sr=%f", slew_rate));
        void'($value$plusargs("model_r_source=%f", r_source));
        void'($value$plusargs("model_r_switch=%f", r_switch));
        void'($value$plusargs("model_c_input=%f", c_input));
        void'($value$plusargs("model_g_bias=%f", g_bias));
        void'($value$plusargs("model_r_bias=%f", r_bias));
        void'($value$plusargs("model_c_bias=%f", c_bias));
        void'($value$plusargs("model_c_tap=%f", c_tap));
        void'($value$plusargs("model_c_push=%f", c_push));
        void'($value$plusargs("model_e_push=%f", e_push));
        void'($value$plusargs("model_sag_rate=%f", sag_rate));
        void'($value$plusargs("model_tau_sag=%f", tau_sag));

        // RK4 needs p2 STEP and K STEP well below its limit of 2.8, and 0.5 keeps it accurate.
        if (p2_up * STEP > 0.5 || p2_down * STEP > 0.5 || k_up * STEP > 0.5 || k_down * STEP > 0.5)
            $fatal(1, "lucamux_model: K or p2 over 5e8 rad/s is too fast for the %.1f ns step", STEP_NS);
        if (slew_rate <= 0.0 || r_source + r_switch <= 0.0 || c_input < 0.0)
            $fatal(1, "lucamux_model: SR and the channel resistance must be positive, and C_INPUT not negative");
        if (g_bias <= 0.0 || g_bias >= 1.0 || r_bias <= 0.0 || c_bias <= 0.0 || c_tap < 0.0 || c_tap > c_bias)
            $fatal(1, "lucamux_model: G_BIAS must lie between 0 and 1, R_BIAS and C_BIAS be positive, and C_TAP within C_BIAS");
        if (c_push < 0.0 || e_push <= 0.0 || sag_rate < 0.0 || tau_sag <= 0.0)
            $fatal(1, "lucamux_model: C_PUSH and SAG_RATE must not be negative, and E_PUSH and TAU_SAG must be positive");

        // An open channel leaves tap on the line through the upper arm, R_BIAS / G_BIAS, with the foot switch off.
        tap_decay = c_tap > 0.0 ? $exp(-STEP * g_bias / (r_bias * c_tap)) : 0.0;
        sag_decay = $exp(-STEP / tau_sag);

        // START AT VSS
        vin = 0.0;
        rate = 0.0;
        level = 0.0;
        tap = 0.0;
        sag = 0.0;
        bias_closed = 1'b0;
        k = k_down;
        p2 = p2_down;
        out = 0.0;

        // STEPS
        // Inputs are sampled half a step after the whole nanosecond, so stimulus on whole nanoseconds
        // never races the update. Each update covers the step that ends at its own time.
        #(STEP_NS / 2.0);
        forever begin
            // Unknown controls give NaN at out, and the state waits for them to resolve.
            if ($isunknown(pd) || (pd === 1'b0 && $isunknown(on))) begin
                out = $bitstoreal(64'h7ff8_0000_0000_0000);
            end else if (pd) begin
                // POWER-DOWN
                rate = 0.0;
                level = 0.0;
                sag = 0.0;
                out = 0.0;
                bias_closed = 1'b0;
                tap = ebias + (tap - ebias) * tap_decay;
            end else begin
                // BIAS CHANNEL CLOSING
                // tap_sw is far faster than the divider, so tap shares its charge with the input node at once.
                if (on[4] && !bias_closed)
                    vin = vin + c_tap / c_bias * (tap - vin);
                bias_closed = on[4];

                // SELECTED CHANNEL
                // The pin's source and its closed switch charge the input node, and the closed divider its
                // Thevenin source G_BIAS ebias behind R_BIAS. Several closed switches share the node, and with
                // none closed it holds, apart from the pair's push. The push is held over the step, so it moves
                // the node's target by push / conductance.
                pins = '{in0, in1, in2, in3};
                conductance = 0.0;
                target = 0.0;
                capacitance = c_input;
                foreach (pins[channel])
                    if (on[channel]) begin
                        conductance += 1.0 / (r_source + r_switch);
                        target += pins[channel] / (r_source + r_switch);
                    end
                if (on[4]) begin
                    conductance += 1.0 / r_bias;
                    target += g_bias * ebias / r_bias;
                    capacitance = c_bias;
                end
                vin_start = vin;
                push = pair_push(vin, level, rate);
                if (conductance > 0.0) begin
                    target = (target + push) / conductance;
                    decay_middle = capacitance > 0.0 ? $exp(-0.5 * STEP * conductance / capacitance) : 0.0;
                    vin = target + (vin_start - target) * decay_middle * decay_middle;

                    // LOOP SET
                    // A step that ends above the centre of the range settles with the set measured at 0.40 V,
                    // and one that ends below it with the set measured at 0.15 V.
                    k = target > MID_RANGE ? k_up : k_down;
                    p2 = target > MID_RANGE ? p2_up : p2_down;
                    advance_loop(vin_start, target + (vin_start - target) * decay_middle, vin);
                end else begin
                    if (capacitance > 0.0)
                        vin = vin + push * STEP / capacitance;
                    advance_loop(vin_start, 0.5 * (vin_start + vin), vin);
                end

                // LOAD MIRROR
                // A falling out turns the fb side of the pair off, and d2 discharges until the pair is back in
                // balance. A rising out gives the mirror's diode the whole tail, and it settles within the slew.
                sag = sag_after_step(vin, level);
                out = level;

                // TAP
                tap = on[4] ? vin : ebias + (tap - ebias) * tap_decay;
            end
            #(STEP_NS);
        end
    end
endmodule
