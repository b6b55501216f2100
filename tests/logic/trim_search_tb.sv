`timescale 1ns / 1ps

module trim_search_tb;

    localparam int PERIOD = 1000;
    localparam int RUN_CYCLES = 170;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       comp = 1'b0;
    logic       hold;
    logic       sample;
    logic       inject;
    logic [4:0] trim;
    logic       done;

    int true_code;
    int passed = 0;
    int failed = 0;
    int late_changes = 0;
    int schedule_errors = 0;
    time last_fall = 0;
    time inject_rise = 0;

    trim_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // IDEAL CHANNEL
    // Its balance point lies half a step above the true code. Every code up
    // to the true code therefore still undershoots.
    always @(posedge clk)
        comp <= (trim <= true_code);

    // OUTPUT TIMING
    always @(negedge clk)
        last_fall = $time;

    always @(hold, sample, inject, trim, done)
        if (rst_n && $time != last_fall)
            late_changes++;

    // TRIAL SCHEDULE
    always @(posedge inject) begin
        if (rst_n && inject_rise != 0 && $time - inject_rise != 20 * PERIOD)
            schedule_errors++;
        inject_rise = $time;
    end

    always @(negedge sample)
        if (rst_n && $time - inject_rise != 5 * PERIOD)
            schedule_errors++;

    initial begin
        for (true_code = 0; true_code < 32; true_code++) begin
            rst_n = 1'b0;
            #(2 * PERIOD);
            if (trim !== 5'd16 || hold !== 1'b1 || sample !== 1'b1 || inject !== 1'b0 || done !== 1'b0) begin
                $display("true code %0d: wrong outputs in reset", true_code);
                failed++;
            end
            inject_rise = 0;
            rst_n = 1'b1;
            repeat (RUN_CYCLES) @(posedge clk);
            if (done === 1'b1 && trim === true_code[4:0] && hold === 1'b0 && sample === 1'b0 && inject === 1'b0) begin
                passed++;
            end else begin
                $display("true code %0d: trim %0d done %b", true_code, trim, done);
                failed++;
            end
        end
        if (schedule_errors != 0) begin
            $display("%0d injections or samples off their schedule", schedule_errors);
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
