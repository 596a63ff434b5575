`timescale 1ns / 1ps

module wk_store_model (
    input  logic clamp,
    input  real  in,
    output real  out
);

    import wk_model_pkg::*;

    real mid, gain, reference;

    initial begin
        mid       = fitted("store_mid_v");
        gain      = fitted("store_gain");
        reference = 0.0;
        out       = mid;
    end

    // The clamp holds the output at the mid level and the input's level at the clamp edge is
    // kept, so that afterwards only the change since that edge passes, divided by the load.
    always #(STEP_NS) begin
        if (clamp) begin
            reference = in;
            out       = mid;
        end else begin
            out = mid + gain * (in - reference);
        end
    end

endmodule
