`timescale 1ns / 1ps

module wk_follower_model (
    input  logic pon,
    input  logic track,
    input  real  in,
    output real  held
);

    import wk_model_pkg::*;

    real slew, tau_ns, offset, start;
    real step;

    initial begin
        slew   = fitted("follower_slew_v_per_ns");
        tau_ns = fitted("follower_tau_ns");
        offset = fitted("follower_offset_v");
        start  = fitted("follower_start_v");
        held   = start;
    end

    // slew limit on the settling step, frozen while the switch is open
    always #(STEP_NS) begin
        if (pon && track) begin
            step = settle(held, in + offset, tau_ns) - held;
            if (step > slew * STEP_NS) step = slew * STEP_NS;
            if (step < -slew * STEP_NS) step = -slew * STEP_NS;
            held = held + step;
        end
    end

endmodule
