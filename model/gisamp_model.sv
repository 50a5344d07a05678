// Gisamp channel model
`timescale 1ns / 1fs

module gisamp_model (
    input  logic       clkc,
    input  logic       clks,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cal,
    input  real        vin_dc,
    input  real        vin_amplitude,
    input  real        vin_frequency,
    input  real        vcal,
    input  real        vrefh,
    input  real        vrefl,
    output logic [8:0] raw,
    output logic       done,
    output logic       error,
    output real        sampled_at
);

    logic arm, cals, srst, xfer, dbit, den, drst, latch, comp;

    sar_sequencer sequencer (
        .clkc, .clks, .rst_n, .start, .cal, .comp,
        .arm, .cals, .srst, .xfer, .dbit, .den, .drst, .latch,
        .raw, .done, .error
    );

    gisamp_analog analog (
        .clkc, .clks, .arm, .cals, .srst, .xfer, .dbit, .den, .drst, .latch,
        .vin_dc, .vin_amplitude, .vin_frequency, .vcal, .vrefh, .vrefl,
        .comp, .sampled_at
    );

endmodule
