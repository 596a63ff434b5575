`timescale 1ns / 1ps

// d_cosim takes one input and one output vector
module wk_seq_cosim (
    input  wire [3:0] in,
    output wire [8:0] out
);

    wk_seq sequencer (
        .clk   (in[3]),
        .rst_n (in[2]),
        .en    (in[1]),
        .din   (in[0]),
        .pon   (out[8]),
        .track (out[7]),
        .strobe(out[6]),
        .vgen  (out[5]),
        .zero  (out[4]),
        .clamp (out[3]),
        .park  (out[2]),
        .det   (out[1]),
        .valid (out[0])
    );

endmodule
