// Reset test of the trim search, which counts the outputs ever seen unknown.

`timescale 1ns / 1ps

module trim_search_reset_tb;

    localparam int PERIOD = 1000;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 250;            // wait, five trials and the hold after done
    localparam logic [4:0] TRUE_CODE = 5'd11;

    logic       clk = 1'b1;
    logic       rst_n;                          // unknown until reset is asserted
    logic       comp = 1'bx;
    logic       hold;
    logic       sample;
    logic       strobe;
    logic       inject;
    logic [4:0] trim;
    logic       done;

    logic [9:0] unknown_bits = '0;
    logic       released = 1'b0;
    int         checks = 0;
    string      names [10] = '{"done", "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]",
                               "inject", "strobe", "sample", "hold"};

    trim_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // IDEAL CHANNEL
    // comp stays unknown until the comparator's first decision, the first
    // rising edge with the strobe high after the release. A read of comp
    // ahead of that decision then shows up as an unknown output.
    always @(posedge clk)
        if (released && strobe === 1'b1)
            comp <= (trim <= TRUE_CODE);

    // OUTPUT CHECK
    task automatic check_outputs;
        logic [9:0] outputs;
        outputs = {hold, sample, strobe, inject, trim, done};
        for (int i = 0; i < 10; i++)
            if ($isunknown(outputs[i]))
                unknown_bits[i] = 1'b1;
        checks++;
    endtask

    // Outputs are sampled 1 ns after each edge, when the registers have moved.
    always @(clk)
        if (rst_n !== 1'bx) begin
            #1;
            check_outputs();
        end

    initial begin
        // RESET WITH COMP UNKNOWN
        #(PERIOD / 5);
        rst_n = 1'b0;
        #1;
        check_outputs();
        repeat (RESET_CYCLES) @(posedge clk);

        // RELEASE BETWEEN EDGES
        #(PERIOD / 4);
        released = 1'b1;
        rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
        #2;

        // RESULT
        for (int i = 0; i < 10; i++)
            if (unknown_bits[i])
                $display("unknown output: %s", names[i]);
        $display("outputs checked at %0d edges", checks);
        $display("unknown_outputs = %0d", $countones(unknown_bits));

        // A clean count only stands if the search ran to its end after the release.
        if (unknown_bits == '0 && done !== 1'b1)
            $fatal(1, "the search did not finish after reset");
        $finish;
    end

endmodule
