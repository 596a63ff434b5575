`timescale 1ns / 1ps

module wk_replica_model (
    input  logic       pon,
    input  logic [3:0] trim,
    output real        thr
);

    import wk_model_pkg::*;

    real idle, offset, slope, off, tau_ns;

    initial begin
        idle   = fitted("rect_idle_v");
        off    = fitted("rect_off_v");
        tau_ns = fitted("rect_tau_ns");
        offset = fitted("ladder_offset_v");
        slope  = fitted("ladder_slope_v");
        thr    = off;
    end

    // ladder line over the trim code
    always #(STEP_NS) thr = settle(thr, pon ? idle + offset + slope * real'(trim) : off, tau_ns);

endmodule
