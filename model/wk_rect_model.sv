`timescale 1ns / 1ps

module wk_rect_model (
    input  logic pon,
    input  real  amplitude,
    output real  env
);

    import wk_model_pkg::*;

    real idle, gain, off, tau_ns;

    initial begin
        idle   = fitted("rect_idle_v");
        gain   = fitted("rect_gain_v_per_v2");
        off    = fitted("rect_off_v");
        tau_ns = fitted("rect_tau_ns");
        env    = off;
    end

    always #(STEP_NS) env = settle(env, pon ? idle + gain * amplitude * amplitude : off, tau_ns);

endmodule
