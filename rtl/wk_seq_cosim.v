`timescale 1ns / 1ps

// d_cosim takes one input and one output vector
module wk_seq_cosim (
    input  wire [3:0] in,
    output wire [5:0] out
);

    wk_seq sequencer (
        .clk   (in[3]),
        .rst_n (in[2]),
        .en    (in[1]),
        .din   (in[0]),
        .pon   (out[5]),
        .track (out[4]),
        .strobe(out[3]),
        .vgen  (out[2]),
        .det   (out[1]),
        .valid (out[0])
    );

endmodule
