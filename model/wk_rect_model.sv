`timescale 1ns / 1ps

module wk_rect_model (
    input  logic pon,
    input  logic zero,
    input  real  amplitude,
    output real  env
);

    import wk_model_pkg::*;

    real idle, residue, gain, leak, off, tau_ns, start_ns;
    real seen;

    initial begin
        idle    = fitted("rect_idle_v");
        residue = fitted("rect_residue_v");
        gain    = fitted("rect_gain_v_per_v2");
        leak    = fitted("rect_leak");
        off     = fitted("rect_off_v");
        tau_ns   = fitted("rect_tau_ns");
        start_ns = fitted("rect_start_ns");
        env     = off;
    end

    // The short passes a fraction of the burst, and the quiet level drifts once it opens. Power-up and
    // the zero phase settle with their own, faster time constant.
    always #(STEP_NS) begin
        seen = zero ? leak * amplitude : amplitude;
        if (!pon)
            env = settle(env, off, start_ns);
        else if (zero)
            env = settle(env, idle + gain * seen * seen, start_ns);
        else
            env = settle(env, idle + residue + gain * seen * seen, tau_ns);
    end

endmodule
