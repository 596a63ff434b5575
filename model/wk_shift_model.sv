`timescale 1ns / 1ps

module wk_shift_model #(
    parameter string DELAY = "lsup_delay_ns"
) (
    input  logic in,
    output logic out
);

    import wk_model_pkg::*;

    real delay_ns;

    initial begin
        delay_ns = fitted(DELAY);
        out      = 1'b0;
    end

    always @(in) out <= #(delay_ns) in;

endmodule
