// Trim search with its ports packed into one input and one output vector for d_cosim.

`timescale 1ns / 1ps

module trim_search_cosim (
    input  logic [2:0] digital_in,              // clk, rst_n, comp
    output logic [9:0] digital_out              // hold, sample, strobe, inject, trim[4:0], done
);

    logic       hold;
    logic       sample;
    logic       strobe;
    logic       inject;
    logic [4:0] trim;
    logic       done;

    trim_search search (
        .clk    (digital_in[2]),
        .rst_n  (digital_in[1]),
        .comp   (digital_in[0]),
        .hold   (hold),
        .sample (sample),
        .strobe (strobe),
        .inject (inject),
        .trim   (trim),
        .done   (done)
    );

    // ivlng hands over the first node of a SPICE vector as the most significant bit.
    assign digital_out = {hold, sample, strobe, inject, trim, done};

endmodule
