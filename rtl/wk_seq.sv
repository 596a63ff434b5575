`timescale 1ns / 1ps

module wk_seq #(
    parameter int CLAMP_CYCLES  = 4,
    parameter int ZERO_CYCLES   = 5,
    parameter int TRACK_CYCLES  = 11,
    parameter int DECIDE_CYCLES = 13,
    parameter int PARK_CYCLES   = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic din,
    output logic pon,
    output logic track,
    output logic strobe,
    output logic vgen,
    output logic zero,
    output logic clamp,
    output logic park_out,
    output logic det,
    output logic valid
);

    localparam int COUNT_BITS = $clog2(DECIDE_CYCLES + 1);
    localparam int PARK_BITS  = $clog2(PARK_CYCLES + 1);

    // reset synchroniser, asserted at once and released on a clock edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    logic [COUNT_BITS-1:0] count;
    logic [PARK_BITS-1:0]  park;
    logic                  busy;
    logic                  served;
    logic                  strobe_late;
    logic                  start;
    logic                  finish;
    logic                  pon_next;
    logic                  vgen_next;
    logic                  zero_w;
    logic                  clamp_w;

    // The analog part stays powered through the park, so the bias lines settle with their
    // loads on. A wake asked for in the park starts on its last cycle and PON does not drop.
    assign start     = en && !busy && !served && (park <= PARK_BITS'(1));
    assign finish    = busy && (count == COUNT_BITS'(DECIDE_CYCLES - 1));
    assign pon_next  = (park > PARK_BITS'(1)) || (en && (start || (busy && !finish)));
    assign vgen_next = (park != '0) || pon_next || pon;

    // wake sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy   <= 1'b0;
            served <= 1'b0;
            count  <= '0;
            track  <= 1'b0;
            zero_w <= 1'b0;
            clamp_w <= 1'b0;
            det    <= 1'b0;
            valid  <= 1'b0;
        end else if (!en) begin
            busy   <= 1'b0;
            served <= 1'b0;
            count  <= '0;
            track  <= 1'b0;
            zero_w <= 1'b0;
            clamp_w <= 1'b0;
            det    <= 1'b0;
            valid  <= 1'b0;
        end else if (start) begin
            busy  <= 1'b1;
            count <= '0;
            track <= 1'b1;
            zero_w <= 1'b1;
            clamp_w <= 1'b1;
        end else if (busy) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(CLAMP_CYCLES - 1)) clamp_w <= 1'b0;
            if (count == COUNT_BITS'(ZERO_CYCLES - 1)) zero_w <= 1'b0;
            if (count == COUNT_BITS'(TRACK_CYCLES - 1)) track <= 1'b0;
            if (finish) begin
                busy   <= 1'b0;
                served <= 1'b1;
                det    <= din;
                valid  <= 1'b1;
            end
        end
    end

    // power, and the vg driver one cycle longer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            park <= PARK_BITS'(PARK_CYCLES);
            pon  <= 1'b0;
            vgen <= 1'b0;
        end else begin
            if (park != '0) park <= park - 1'b1;
            pon  <= pon_next;
            vgen <= vgen_next;
        end
    end

    // strobe rises half a cycle after track falls and falls with pon
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) strobe_late <= 1'b0;
        else          strobe_late <= busy && !track && pon;
    end

    assign strobe = strobe_late && pon;

    // the park idles zeroed
    assign park_out = (park != '0);
    assign zero     = zero_w || (park > PARK_BITS'(1));
    assign clamp    = clamp_w || (park > PARK_BITS'(1));

endmodule
