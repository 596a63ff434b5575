`timescale 1ns / 1ps

module wk_seq #(
    parameter int CLAMP_CYCLES  = 4,
    parameter int ZERO_CYCLES   = 5,
    parameter int TRACK_CYCLES  = 11,
    parameter int DECIDE_CYCLES = 13,
    parameter int PARK_CYCLES   = 96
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
    output logic park,
    output logic det,
    output logic valid
);

    localparam int COUNT_BITS = $clog2(DECIDE_CYCLES + 1);
    localparam int PARK_BITS  = $clog2(PARK_CYCLES + 1);

    // phase order
    if (CLAMP_CYCLES < 1 || CLAMP_CYCLES >= ZERO_CYCLES || ZERO_CYCLES >= TRACK_CYCLES
            || TRACK_CYCLES >= DECIDE_CYCLES || PARK_CYCLES < 2) begin : phase_order
        $fatal(1, "wk_seq needs 1 <= CLAMP_CYCLES < ZERO_CYCLES < TRACK_CYCLES < DECIDE_CYCLES and PARK_CYCLES >= 2");
    end

    // reset synchroniser, asserted at once and released on a clock edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    logic [COUNT_BITS-1:0] count;
    logic [PARK_BITS-1:0]  park_count;
    logic                  parked;
    logic                  busy;
    logic                  served;
    logic                  strobe_late;
    logic                  start;
    logic                  finish;
    logic                  pon_next;
    logic                  vgen_next;
    logic                  zero_next;
    logic                  clamp_next;

    // The analog part stays powered and zeroed through the park, so the bias lines settle with
    // their loads on. A wake asked for in the park starts on its last cycle, and PON, ZERO and
    // CLAMP do not drop before it.
    assign parked     = park_count > PARK_BITS'(1);
    assign start      = en && !busy && !served && (park_count <= PARK_BITS'(1));
    assign finish     = busy && (count == COUNT_BITS'(DECIDE_CYCLES - 1));
    assign pon_next   = parked || (en && (start || (busy && !finish)));
    assign vgen_next  = (park_count != '0) || pon_next || pon;
    assign zero_next  = parked || (en && (start || (busy && count < COUNT_BITS'(ZERO_CYCLES - 1))));
    assign clamp_next = parked || (en && (start || (busy && count < COUNT_BITS'(CLAMP_CYCLES - 1))));

    // wake sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy   <= 1'b0;
            served <= 1'b0;
            count  <= '0;
            track  <= 1'b0;
            det    <= 1'b0;
            valid  <= 1'b0;
        end else if (!en) begin
            busy   <= 1'b0;
            served <= 1'b0;
            count  <= '0;
            track  <= 1'b0;
            det    <= 1'b0;
            valid  <= 1'b0;
        end else if (start) begin
            busy  <= 1'b1;
            count <= '0;
            track <= 1'b1;
        end else if (busy) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(TRACK_CYCLES - 1)) track <= 1'b0;
            if (finish) begin
                busy   <= 1'b0;
                served <= 1'b1;
                det    <= din;
                valid  <= 1'b1;
            end
        end
    end

    // power, zeroing, and VGEN one cycle longer for the bias plates
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            park_count <= PARK_BITS'(PARK_CYCLES);
            park       <= 1'b1;
            pon        <= 1'b0;
            vgen       <= 1'b0;
            zero       <= 1'b0;
            clamp      <= 1'b0;
        end else begin
            if (park_count != '0) park_count <= park_count - 1'b1;
            park  <= parked;
            pon   <= pon_next;
            vgen  <= vgen_next;
            zero  <= zero_next;
            clamp <= clamp_next;
        end
    end

    // strobe rises half a cycle after track falls and falls with pon
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) strobe_late <= 1'b0;
        else          strobe_late <= busy && !track && pon;
    end

    assign strobe = strobe_late && pon;

endmodule
