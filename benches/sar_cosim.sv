// Sequencer wrapper for d_cosim
// d_cosim maps the first listed node to the leftmost bit of each vector, so
// the vectors are declared ascending and raw is written bit by bit (out[8] is raw[0]).
`timescale 1ns / 1ps

module sar_cosim (
    input  wire [0:5]  in,
    output wire [0:18] out
);

    sar_sequencer sequencer (
        .clkc  (in[0]),
        .clks  (in[1]),
        .rst_n (in[2]),
        .start (in[3]),
        .cal   (in[4]),
        .comp  (in[5]),
        .arm   (out[0]),
        .cals  (out[1]),
        .srst  (out[2]),
        .xfer  (out[3]),
        .dbit  (out[4]),
        .den   (out[5]),
        .drst  (out[6]),
        .latch (out[7]),
        .raw   ({out[16], out[15], out[14], out[13], out[12], out[11], out[10], out[9], out[8]}),
        .done  (out[17]),
        .error (out[18])
    );

endmodule
