// Binary search of the pole-zero trim code from the comparator's decisions.

`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       hold,
    output logic       sample,
    output logic       strobe,                  // comparator clock enable
    output logic       inject,
    output logic [4:0] trim,
    output logic       done
);

    localparam logic [5:0] WAIT_CYCLES  = 6'd60;
    localparam logic [4:0] TRIAL_CYCLES = 5'd20;

    // TRIAL SCHEDULE (falling edges from the start of a trial)
    // inject falls at the read, the first edge after the decision. The fall
    // sends a test charge of the other sign whose tail the trim does not
    // cancel, and this leaves it 13 us to settle before the next hold.
    localparam logic [4:0] TRACK_STEP      = 5'd0;
    localparam logic [4:0] HOLD_STEP       = 5'd1;
    localparam logic [4:0] INJECT_STEP     = 5'd2;
    localparam logic [4:0] SAMPLE_END_STEP = 5'd7;
    localparam logic [4:0] READ_STEP       = 5'd8;

    // The waiting's test charge, on the same steps of a trial that ends where
    // the first trial starts.
    localparam logic [5:0] PRIME_RISE = WAIT_CYCLES - 6'(TRIAL_CYCLES) + 6'(INJECT_STEP);
    localparam logic [5:0] PRIME_FALL = WAIT_CYCLES - 6'(TRIAL_CYCLES) + 6'(READ_STEP);

    typedef enum logic [1:0] {
        WAITING,
        SEARCHING,
        FINISHED
    } phase_t;

    phase_t     phase;
    logic [5:0] wait_count;
    logic [4:0] step;
    logic [4:0] next_step;
    logic [4:0] test_bit;                       // one-hot, bit under test

    assign next_step = (step == TRIAL_CYCLES - 5'd1) ? 5'd0 : step + 5'd1;

    // Every output moves on the falling edge, while the comparator resets and
    // its sample switches may change. It latches on the rising edge, and only
    // on the one edge inside the strobe, so that no evaluation kicks the held
    // baseline before the decision.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= WAITING;
            wait_count <= 6'd0;
            step       <= 5'd0;
            test_bit   <= 5'b10000;
            trim       <= 5'b10000;
            hold       <= 1'b1;
            sample     <= 1'b1;
            strobe     <= 1'b0;
            inject     <= 1'b0;
            done       <= 1'b0;
        end else begin
            case (phase)
                WAITING: begin
                    // One test charge a trial ahead of the first, with no
                    // decision: every trial then follows the opposite tail of
                    // an earlier fall of inject, the first one too.
                    if (wait_count == PRIME_RISE)
                        inject <= 1'b1;
                    if (wait_count == PRIME_FALL)
                        inject <= 1'b0;
                    if (wait_count == WAIT_CYCLES) begin
                        phase  <= SEARCHING;
                        step   <= 5'd0;
                        hold   <= 1'b1;
                        sample <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 6'd1;
                    end
                end

                SEARCHING: begin
                    step <= next_step;
                    case (next_step)
                        TRACK_STEP: begin
                            hold   <= 1'b1;
                            sample <= 1'b1;
                        end
                        HOLD_STEP:       hold   <= 1'b0;
                        INJECT_STEP:     inject <= 1'b1;
                        SAMPLE_END_STEP: begin
                            sample <= 1'b0;
                            strobe <= 1'b1;
                        end
                        READ_STEP: begin
                            strobe <= 1'b0;
                            inject <= 1'b0;
                            trim <= (comp ? trim : trim & ~test_bit) | (test_bit >> 1);
                            if (test_bit == 5'b00001) begin
                                phase <= FINISHED;
                                done  <= 1'b1;
                            end else begin
                                test_bit <= test_bit >> 1;
                                hold     <= 1'b1;
                                sample   <= 1'b1;
                            end
                        end
                        default: ;
                    endcase
                end

                default: ;
            endcase
        end
    end

endmodule
