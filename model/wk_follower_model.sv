`timescale 1ns / 1ps

module wk_follower_model (
    input  logic pon,
    input  logic track,
    input  real  in,
    output real  held
);

    import wk_model_pkg::*;

    real slew, tau_ns, offset, start;
    real out, step;

    initial begin
        slew   = fitted("follower_slew_v_per_ns");
        tau_ns = fitted("follower_tau_ns");
        offset = fitted("follower_offset_v");
        start  = fitted("follower_start_v");
        held   = start;
        out    = 0.0;
    end

    // the output slews and settles while powered and is pulled to VSS in power-down;
    // the hold node follows it while the switch is closed and is frozen while it is open
    always #(STEP_NS) begin
        if (pon) begin
            step = settle(out, in + offset, tau_ns) - out;
            if (step > slew * STEP_NS) step = slew * STEP_NS;
            if (step < -slew * STEP_NS) step = -slew * STEP_NS;
            out = out + step;
        end else
            out = 0.0;
        if (track)
            held = out;
    end

endmodule
