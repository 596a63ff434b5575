`timescale 1ns / 1ps

// d_cosim takes one input and one output vector
module wk_seq_cosim (
    input  wire [3:0] in,
    output wire [6:0] out
);

    wk_seq sequencer (
        .clk   (in[3]),
        .rst_n (in[2]),
        .en    (in[1]),
        .din   (in[0]),
        .pon   (out[6]),
        .track (out[5]),
        .strobe(out[4]),
        .vgen  (out[3]),
        .cancel(out[2]),
        .det   (out[1]),
        .valid (out[0])
    );

endmodule
