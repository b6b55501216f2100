// Real-number model of the channel, with parameters taken from block runs at one corner.

`timescale 1ns / 1ps

module channel_model #(
    parameter real   STEP = 4e-9                // s, one update of every block
) (
    input  real        detector_current,        // A, signal charge leaving the input, leakage excluded
    input  logic       inject,
    input  logic       hold,
    input  logic       sample,
    input  logic       strobe,
    input  logic       clk,
    input  logic [4:0] trim,
    input  logic [1:0] tsel,
    input  logic [1:0] gsel,
    output real        pa,
    output real        out,
    output logic       comp
);

    logic step = 1'b0;
    real  array_current;

    always #(STEP * 0.5e9) step = ~step;

    preamp_model #(.STEP(STEP)) preamp (
        .step             (step),
        .detector_current (detector_current),
        .inject           (inject),
        .pa               (pa)
    );

    pole_zero_model #(.STEP(STEP)) pole_zero (
        .step    (step),
        .pa      (pa),
        .trim    (trim),
        .current (array_current)
    );

    shaper_model #(.STEP(STEP)) shaper (
        .step          (step),
        .pa            (pa),
        .array_current (array_current),
        .tsel          (tsel),
        .gsel          (gsel),
        .out           (out)
    );

    comparator_model comparator (
        .in     (out),
        .hold   (hold),
        .sample (sample),
        .strobe (strobe),
        .clk    (clk),
        .comp   (comp)
    );

endmodule
