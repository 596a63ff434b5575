`timescale 1ns / 1ps

module wk_replica_model (
    input  logic       pon,
    input  logic       zero,
    input  logic [3:0] trim,
    output real        thr
);

    import wk_model_pkg::*;

    real idle, residue, offset, slope, off, tau_ns, start_ns, gate_tau_ns;
    real gates;

    initial begin
        idle        = fitted("replica_idle_v");
        residue     = fitted("rect_residue_v");
        offset      = fitted("ladder_offset_v");
        slope       = fitted("ladder_slope_v");
        gate_tau_ns = fitted("replica_tau_ns");
        off         = fitted("rect_off_v");
        tau_ns      = fitted("rect_tau_ns");
        start_ns    = fitted("rect_start_ns");
        thr         = off;
        gates       = 0.0;
    end

    // The short holds the gates together. Once it opens, their differential approaches the ladder's
    // with the gate time constant, and THR moves by the square of the share that has arrived,
    // through the rectifier's own pole.
    always #(STEP_NS) begin
        gates = (pon && !zero) ? settle(gates, 1.0, gate_tau_ns) : 0.0;
        if (!pon)
            thr = settle(thr, off, start_ns);
        else if (zero)
            thr = settle(thr, idle, start_ns);
        else
            thr = settle(thr, idle + residue + (offset + slope * real'(trim)) * gates * gates, tau_ns);
    end

endmodule
