// Power-up trim, shaped pulses and a Poisson train on the channel model, written out for the model bench.

`timescale 1ns / 1ps

module model_bench;

    parameter int    TSEL = 1;
    parameter int    GSEL = 1;
    parameter int    TRAIN_PULSES = 500;
    parameter int    SEED = 1;
    parameter real   TRAIN_CHARGE = 10e-15;     // C
    parameter real   TRAIN_RATE = 100e3;        // 1/s, mean
    parameter real   QUIET_TIME = 5e-6;         // s, no pulse before a baseline sample

    localparam real PERIOD = 1000.0;            // ns, 1 MHz
    localparam int  PULSE_STEPS = 3;            // the detector's charge arrives in 12 ns

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       comp;
    logic       hold;
    logic       sample;
    logic       strobe;
    logic       inject;
    logic [4:0] trim;
    logic       done;
    real        detector_current = 0.0;
    real        pa;
    real        out;

    always #(PERIOD / 2) clk = ~clk;

    trim_search search (
        .clk    (clk),
        .rst_n  (rst_n),
        .comp   (comp),
        .hold   (hold),
        .sample (sample),
        .strobe (strobe),
        .inject (inject),
        .trim   (trim),
        .done   (done)
    );

    channel_model channel (
        .detector_current (detector_current),
        .inject           (inject),
        .hold             (hold),
        .sample           (sample),
        .strobe           (strobe),
        .clk              (clk),
        .trim             (trim),
        .tsel             (2'(TSEL)),
        .gsel             (2'(GSEL)),
        .pa               (pa),
        .out              (out),
        .comp             (comp)
    );

    // Hold the current for whole updates, so that each pulse carries exactly its charge.
    task automatic pulse(input real charge);
        real step = channel.STEP;
        @(negedge channel.step);
        detector_current = charge / (PULSE_STEPS * step);
        repeat (PULSE_STEPS) @(negedge channel.step);
        detector_current = 0.0;
    endtask

    task automatic record(input string file, input real charge);
        int  fd;
        real start;
        fd = $fopen(file, "w");
        if (fd == 0)
            $fatal(1, "model bench: cannot write %s", file);
        $fwrite(fd, " time v(out)\n");
        start = $realtime;
        fork
            begin
                #2000 pulse(charge);
            end
            begin
                repeat (1000) begin
                    $fwrite(fd, "%.9e %.9e\n", $realtime * 1e-9, out);
                    #10;
                end
            end
        join
        $fclose(fd);
        $display("record %s: charge %.3g fC, injected at %.9e s", file, charge * 1e15, (start + 2000) * 1e-9);
    endtask

    // TRIAL LOG
    int trial = 0;
    always @(posedge clk)
        if (strobe === 1'b1) begin
            trial++;
            $display("trial %0d: code %0d, change %.4f mV, decision %0d", trial, trim,
                     (channel.comparator.sampled - channel.comparator.held) * 1e3,
                     channel.comparator.sampled - channel.comparator.held > channel.comparator.offset);
        end

    initial begin
        real baseline;
        real quiet_sum;
        int  quiet_count;
        real last_arrival;
        int  seed;

        quiet_sum = 0.0;
        quiet_count = 0;
        seed = SEED;

        // POWER-UP TRIM
        #5000 rst_n = 1'b1;
        fork
            wait (done === 1'b1);
            begin
                #1000000 $fatal(1, "model bench: the trim search did not finish within 1 ms");
            end
        join_any
        disable fork;
        $display("code = %0d", trim);
        #20000;

        // SHAPED PULSES
        record("model_lin_1.txt", 1e-15);
        #30000 record("model_lin_2.txt", 2e-15);
        #30000 record("model_lin_3.txt", 4e-15);
        #30000 record("model_lin_4.txt", 8e-15);
        #30000 record("model_lin_5.txt", 12e-15);
        #30000 record("model_lin_6.txt", 16e-15);
        #30000 record("model_lin_7.txt", 20e-15);
        #30000 record("model_peak_10.txt", 10e-15);
        #30000;

        // POISSON TRAIN
        // A baseline sample is taken just before each pulse that follows
        // QUIET_TIME of no pulse, so that it holds the far tails of all earlier
        // pulses but not the main lobe of the last one.
        baseline = 0.0;
        repeat (500) begin
            #10 baseline = baseline + out / 500.0;
        end
        last_arrival = -1.0;
        for (int k = 0; k < TRAIN_PULSES; k++) begin
            real uniform;
            real interval;
            uniform = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
            interval = -$ln(uniform) / TRAIN_RATE;
            #(interval * 1e9);
            if (last_arrival >= 0.0 && $realtime * 1e-9 - last_arrival >= QUIET_TIME) begin
                quiet_sum = quiet_sum + out;
                quiet_count++;
            end
            last_arrival = $realtime * 1e-9;
            pulse(TRAIN_CHARGE);
        end
        if (quiet_count == 0)
            $fatal(1, "model bench: the train gave no baseline sample");
        $display("train_baseline_v = %.9e", baseline);
        $display("train_quiet_mean_v = %.9e", quiet_sum / quiet_count);
        $display("train_quiet_samples = %0d", quiet_count);
        $finish;
    end

endmodule
