`timescale 1ns / 1ps

module trim_search_tb;

    localparam int PERIOD = 1000;
    localparam int TRIAL_CYCLES = 20;
    localparam int RUN_CYCLES = 200;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       comp = 1'b0;
    logic       hold;
    logic       sample;
    logic       strobe;
    logic       inject;
    logic [4:0] trim;
    logic       done;

    int true_code;
    int passed = 0;
    int failed = 0;
    int late_changes = 0;
    int schedule_errors = 0;
    int strobe_errors = 0;
    int strobes = 0;
    time last_fall = 0;
    time inject_rise = 0;
    time strobe_rise = 0;

    trim_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // IDEAL CHANNEL
    // Its balance point lies half a step above the true code. Every code up
    // to the true code therefore still undershoots. The comparator is clocked
    // only through the strobe, and holds its decision in between.
    always @(posedge clk)
        if (strobe)
            comp <= (trim <= true_code);

    // OUTPUT TIMING
    always @(negedge clk)
        last_fall = $time;

    always @(hold, sample, strobe, inject, trim, done)
        if (rst_n && $time != last_fall)
            late_changes++;

    // TRIAL SCHEDULE
    always @(posedge inject) begin
        if (rst_n && inject_rise != 0 && $time - inject_rise != TRIAL_CYCLES * PERIOD)
            schedule_errors++;
        inject_rise = $time;
    end

    // inject falls at the read
    always @(negedge inject)
        if (rst_n && $time - inject_rise != 6 * PERIOD)
            schedule_errors++;

    always @(negedge sample)
        if (rst_n && $time - inject_rise != 5 * PERIOD)
            schedule_errors++;

    // STROBE
    // One clocked decision a trial, on the rising edge after both switches
    // have opened. Any strobe while a switch tracks or after done is an error.
    always @(posedge strobe) begin
        if (rst_n && (sample !== 1'b0 || $time - inject_rise != 5 * PERIOD))
            schedule_errors++;
        strobe_rise = $time;
        strobes++;
    end

    always @(negedge strobe)
        if (rst_n && $time - strobe_rise != PERIOD)
            schedule_errors++;

    always @(posedge clk)
        if (strobe !== 1'b0 && (hold !== 1'b0 || sample !== 1'b0 || done !== 1'b0))
            strobe_errors++;

    initial begin
        for (true_code = 0; true_code < 32; true_code++) begin
            rst_n = 1'b0;
            #(2 * PERIOD);
            if (trim !== 5'd16 || hold !== 1'b1 || sample !== 1'b1 || strobe !== 1'b0 || inject !== 1'b0
                || done !== 1'b0) begin
                $display("true code %0d: wrong outputs in reset", true_code);
                failed++;
            end
            inject_rise = 0;
            strobes = 0;
            rst_n = 1'b1;
            repeat (RUN_CYCLES) @(posedge clk);
            if (done === 1'b1 && trim === true_code[4:0] && hold === 1'b0 && sample === 1'b0
                && strobe === 1'b0 && inject === 1'b0 && strobes == 5) begin
                passed++;
            end else begin
                $display("true code %0d: trim %0d done %b strobes %0d", true_code, trim, done, strobes);
                failed++;
            end
        end
        if (schedule_errors != 0) begin
            $display("%0d injections or samples off their schedule", schedule_errors);
            failed++;
        end
        if (strobe_errors != 0) begin
            $display("%0d clock edges with the strobe high outside a decision", strobe_errors);
            failed++;
        end
        if (late_changes != 0) begin
            $display("%0d output changes away from a falling edge", late_changes);
            failed++;
        end
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "trim search failed");
        $finish;
    end

endmodule
