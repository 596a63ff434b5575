`timescale 1ns / 1ps

module wk_latch_model (
    input  logic strobe,
    input  real  inp,
    input  real  inn,
    output logic q
);

    import wk_model_pkg::*;

    real offset, decide_ns, tau_ns;
    real difference, overdrive, delay_ns;
    int  evaluation;

    initial begin
        offset     = fitted("latch_offset_v");
        decide_ns  = fitted("latch_decide_ns");
        tau_ns     = fitted("latch_tau_ns");
        evaluation = 0;
        q          = 1'b0;
    end

    // Regeneration time grows with the log of the inverse overdrive. It is clamped at 1 uV,
    // because an exact tie would otherwise never resolve.
    always @(posedge strobe) begin
        difference = inp - inn - offset;
        overdrive  = difference < 0.0 ? -difference : difference;
        if (overdrive < 1e-6) overdrive = 1e-6;
        delay_ns   = decide_ns + tau_ns * $ln(1e-3 / overdrive);
        if (delay_ns < STEP_NS) delay_ns = STEP_NS;
        evaluation++;
        fork
            begin
                automatic int which = evaluation;
                automatic logic decision = difference > 0.0;
                #(delay_ns);
                if (strobe && which == evaluation) q = decision;
            end
        join_none
    end

endmodule
