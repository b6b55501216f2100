// Self-checking testbench of the trim search around the channel model.

`timescale 1ns / 1ps

module trim_search_model_tb;

    localparam real PERIOD = 1000.0;            // ns, 1 MHz
    localparam real UNIT_CODES = 8.0;           // codes in one feedback unit
    localparam real FIXED_UNITS = 8.25;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       comp;
    logic       done;
    logic       search_hold, search_sample, search_strobe, search_inject;
    logic [4:0] search_trim;
    logic       own_hold = 1'b1, own_sample = 1'b1, own_strobe = 1'b0, own_inject = 1'b0;
    logic [4:0] own_trim = 5'd16;
    logic       own = 1'b1;                     // the testbench drives the channel, not the search
    real        detector_current = 0.0;
    real        pa;
    real        out;

    real nominal_fixed[];                       // A, the model's own fixed units
    real nominal_offset;
    int failures = 0;
    int cases = 0;
    int decisions [32];
    real tails [32];
    realtime last_rise = 0.0;                   // of the search's inject, 0 before the first
    realtime shortest_period = 0.0;
    realtime longest_period = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    trim_search search (
        .clk    (clk),
        .rst_n  (rst_n),
        .comp   (comp),
        .hold   (search_hold),
        .sample (search_sample),
        .strobe (search_strobe),
        .inject (search_inject),
        .trim   (search_trim),
        .done   (done)
    );

    channel_model channel (
        .detector_current (detector_current),
        .inject           (own ? own_inject : search_inject),
        .hold             (own ? own_hold : search_hold),
        .sample           (own ? own_sample : search_sample),
        .strobe           (own ? own_strobe : search_strobe),
        .clk              (clk),
        .trim             (own ? own_trim : search_trim),
        .tsel             (2'd1),
        .gsel             (2'd1),
        .pa               (pa),
        .out              (out),
        .comp             (comp)
    );

    // TRIAL PERIOD
    // Taken between the search's own inject rises, its waiting's test charge
    // among them, within one search.
    always @(posedge search_inject)
        if (!own && rst_n) begin
            if (last_rise > 0.0) begin
                if (shortest_period == 0.0 || $realtime - last_rise < shortest_period)
                    shortest_period = $realtime - last_rise;
                if ($realtime - last_rise > longest_period)
                    longest_period = $realtime - last_rise;
            end
            last_rise = $realtime;
        end

    // REFERENCE SWEEP
    // One trial at every code, on the search's own schedule: the code moves
    // and inject falls at each read, and the next hold comes 13 cycles later.
    // A test charge ahead of the first trial stands for the one that the
    // search sends in its wait.
    task automatic sweep();
        @(negedge clk) own_hold = 1'b0;
        @(negedge clk) own_inject = 1'b1;
        repeat (6) @(negedge clk);
        for (int code = 0; code < 32; code++) begin
            own_inject = 1'b0;
            own_hold = 1'b1;
            own_sample = 1'b1;
            own_trim = 5'(code);
            repeat (13) @(negedge clk);
            own_hold = 1'b0;
            @(negedge clk) own_inject = 1'b1;
            repeat (5) @(negedge clk);
            own_sample = 1'b0;
            own_strobe = 1'b1;
            @(negedge clk);
            own_strobe = 1'b0;
            own_hold = 1'b1;
            own_sample = 1'b1;
            decisions[code] = comp;
            tails[code] = channel.comparator.sampled - channel.comparator.held;
        end
        own_inject = 1'b0;
        own_trim = 5'd16;
        repeat (40) @(negedge clk);
    endtask

    // The search keeps a bit while comp is high, so it should end at the
    // highest code that still reads high, or at 0 if none does.
    function automatic int expected_code();
        int code = 0;
        for (int k = 0; k < 32; k++)
            if (decisions[k])
                code = k;
        return code;
    endfunction

    function automatic int monotonic();
        for (int k = 1; k < 32; k++)
            if (decisions[k] && !decisions[k - 1])
                return 0;
        return 1;
    endfunction

    // PLANT SETTINGS
    // The fixed units are scaled to move the balance, and the comparator's
    // offset is set, as a part's spread would do.
    task automatic set_plant(input real fixed_scale, input real offset);
        for (int k = 0; k < channel.pole_zero.fixed.size(); k++)
            channel.pole_zero.fixed[k] = fixed_scale * nominal_fixed[k];
        channel.pole_zero.combine();
        channel.comparator.offset = offset;
    endtask

    task automatic run_case(input string name, input real fixed_scale, input real offset, input int wanted);
        int expected;
        int found;
        set_plant(fixed_scale, offset);
        own = 1'b1;
        sweep();
        expected = expected_code();

        // WHOLE SEARCH
        own_trim = 5'd16;
        rst_n = 1'b0;
        repeat (20) @(negedge clk);
        own = 1'b0;
        last_rise = 0.0;
        #(PERIOD / 4) rst_n = 1'b1;
        fork
            wait (done === 1'b1);
            begin
                repeat (400) @(negedge clk);
            end
        join_any
        disable fork;
        found = search_trim;
        cases++;
        if (done !== 1'b1 || found !== expected || !monotonic() || (wanted >= 0 && expected != wanted)) begin
            failures++;
            $display("FAIL %s: found %0d, decisions give %0d, wanted %0d, done %b, monotonic %0d",
                     name, found, expected, wanted, done, monotonic());
        end else begin
            $display("pass %s: found %0d, tail at it %.3f mV, offset %.3f mV",
                     name, found, tails[found] * 1e3, offset * 1e3);
        end
        rst_n = 1'b0;
        own = 1'b1;
    endtask

    initial begin
        real balance;
        real step;
        #1;
        nominal_fixed = new[channel.pole_zero.fixed.size()];
        foreach (nominal_fixed[k])
            nominal_fixed[k] = channel.pole_zero.fixed[k];
        nominal_offset = channel.comparator.offset;
        repeat (40) @(negedge clk);

        // NOMINAL BALANCE
        // The tails of a nominal sweep give the balance code and the change
        // of the tail for one code, which place every other case.
        set_plant(1.0, 0.0);
        sweep();
        balance = -1.0;
        for (int k = 1; k < 32; k++)
            if (tails[k - 1] > 0.0 && tails[k] <= 0.0)
                balance = k - 1 + tails[k - 1] / (tails[k - 1] - tails[k]);
        if (balance < 0.0)
            $fatal(1, "the nominal model has no balance code");
        step = (tails[0] - tails[31]) / 31.0;
        $display("nominal balance at code %.2f, %.3f mV a code", balance, step * 1e3);

        // CASES
        // scale = 1 + (balance - wanted - 0.5) / (8 codes a unit * 8.25 fixed units)
        run_case("middle", 1.0 + (balance - 15.5) / (UNIT_CODES * FIXED_UNITS), 0.0, 15);
        run_case("true code 0", 1.0 + (balance - 0.5) / (UNIT_CODES * FIXED_UNITS), 0.0, 0);
        run_case("true code 1", 1.0 + (balance - 1.5) / (UNIT_CODES * FIXED_UNITS), 0.0, 1);
        run_case("true code 30", 1.0 + (balance - 30.5) / (UNIT_CODES * FIXED_UNITS), 0.0, 30);
        run_case("true code 31", 1.0 + (balance - 31.5) / (UNIT_CODES * FIXED_UNITS), 0.0, 31);
        run_case("balance below the array", 1.0 + (balance + 4.0) / (UNIT_CODES * FIXED_UNITS), 0.0, 0);
        run_case("balance above the array", 1.0 + (balance - 36.0) / (UNIT_CODES * FIXED_UNITS), 0.0, 31);
        run_case("positive offset", 1.0 + (balance - 15.5) / (UNIT_CODES * FIXED_UNITS), 3.0 * step, -1);
        run_case("negative offset", 1.0 + (balance - 15.5) / (UNIT_CODES * FIXED_UNITS), -3.0 * step, -1);
        run_case("nominal plant and offset", 1.0, nominal_offset, -1);

        // A search whose trials differ in length has no one period.
        if (longest_period == 0.0)
            $fatal(1, "no search sent two test charges");
        if (shortest_period != longest_period) begin
            failures++;
            $display("FAIL trial period: %.3f to %.3f us", shortest_period / 1e3, longest_period / 1e3);
        end
        $display("trial_period_us = %g", longest_period / 1e3);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
