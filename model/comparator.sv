// Clocked comparator: the baseline held when hold opens against the output sampled when sample opens.

`timescale 1ns / 1ps

module comparator_model (
    input  real  in,
    input  logic hold,
    input  logic sample,
    input  logic strobe,
    input  logic clk,
    output logic comp
);

    import channel_model_parameters::*;

    real offset;                                // V, input-referred, from the trip point
    real held = 0.0;
    real sampled = 0.0;

    initial begin
        offset = scalar("comparator_offset");
        comp = 1'b0;
    end

    always @(negedge hold)
        held = in;

    always @(negedge sample)
        sampled = in;

    // The clock reaches the latch only inside the strobe, and the decision stays until the next one.
    always @(posedge clk)
        if (strobe === 1'b1)
            comp <= sampled - held > offset;

endmodule
