`timescale 1ns/1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       vcm_fast,
    output logic       en,
    output logic       smp,
    output logic [4:0] tap,
    output logic       arm,
    output logic       cclk,
    output logic       rclk,
    output logic       done
);

    // bottom-plate tap of plate a, one-hot; plate b always takes the mirror image
    // (tap i of b closes with select 4 - i), so one select line serves both plates
    localparam logic [4:0] TAP_HIGH   = 5'b00001;  // VB0 + dV
    localparam logic [4:0] TAP_HIGH_K = 5'b00010;  // VB0 + k dV
    localparam logic [4:0] TAP_MID    = 5'b00100;  // VB0
    localparam logic [4:0] TAP_LOW_K  = 5'b01000;  // VB0 - k dV
    localparam logic [4:0] TAP_LOW    = 5'b10000;  // VB0 - dV

    localparam int         SYNC_STAGES      = 2;
    localparam int         FAST_PERIODS     = 16;
    localparam int         SETTLE_PERIODS   = 20;
    localparam int         DECISION_PERIODS = 6;
    localparam logic [5:0] CODE_RESET       = 6'd32;

    typedef enum logic [1:0] {SETTLE, CALIBRATE, FINISHED} state_t;

    // reset synchroniser: asserts at once, releases on the second rising edge
    logic [SYNC_STAGES-1:0] rst_sync;
    logic                   rst_core_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= '0;
        else        rst_sync <= {rst_sync[SYNC_STAGES-2:0], 1'b1};

    assign rst_core_n = rst_sync[SYNC_STAGES-1];

    // rising-edge sequencer
    state_t     state;
    logic [4:0] periods;   // whole periods since the first rising edge after reset release
    logic [2:0] phase;     // period within a decision
    logic [2:0] bit_index;
    logic       second_pass;
    logic [5:0] first_code;
    logic       cmp_held;

    logic       keep;
    logic [5:0] decided;
    logic [5:0] code_mean;

    assign keep     = second_pass ? cmp_held : !cmp_held;
    assign decided  = keep ? code : (code & ~(6'd1 << bit_index));
    assign code_mean = 6'(({1'b0, first_code} + {1'b0, decided} + 7'd1) >> 1);  // rounded half up

    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            state       <= SETTLE;
            periods     <= 5'(SYNC_STAGES - 1);
            phase       <= '0;
            bit_index   <= 3'd5;
            second_pass <= 1'b0;
            first_code  <= CODE_RESET;
            code        <= CODE_RESET;
            vcm_fast    <= 1'b1;
            smp         <= 1'b0;
            cclk        <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    periods <= periods + 5'd1;
                    if (periods + 5'd1 == 5'(FAST_PERIODS)) begin
                        vcm_fast <= 1'b0;
                        smp      <= 1'b1;
                    end
                    if (periods + 5'd1 == 5'(SETTLE_PERIODS)) begin
                        state <= CALIBRATE;
                        phase <= '0;
                        code  <= CODE_RESET;
                        smp   <= 1'b1;
                    end
                end

                CALIBRATE: begin
                    if (phase == 3'(DECISION_PERIODS - 1)) begin
                        phase <= '0;
                        cclk  <= 1'b0;
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            code      <= decided | (6'd1 << (bit_index - 3'd1));
                            smp       <= 1'b1;
                        end else if (!second_pass) begin
                            second_pass <= 1'b1;
                            first_code  <= decided;
                            bit_index   <= 3'd5;
                            code        <= CODE_RESET;
                            smp         <= 1'b1;
                        end else begin
                            state <= FINISHED;
                            code  <= code_mean;
                        end
                    end else begin
                        phase <= phase + 3'd1;
                        if (phase + 3'd1 == 3'd2) smp  <= 1'b0;
                        if (phase + 3'd1 == 3'd5) cclk <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // Timing exception: tap, arm, en, done and the comparator sample are
    // falling-edge registers. The run-window flip-flop takes arm on the rising
    // edge of the shifted clock, so arm changes half a period away from it on
    // both sides. The kick then lands half a period after the top switches
    // open, and cmp is taken half a period into the evaluation.
    // After done the top switches stay open, so m1 and m2 carry no plate, and
    // both bottom plates rest on the shared tap while the replica parks the tops.
    // The plates return to the sample taps on the falling edge after smp
    // closes (t = 0.5, not 0): a plate select cannot change on both edges and
    // stay a plain register, and 1.5 periods of sampling is ample.
    logic [4:0] sample_tap, threshold_tap;
    logic       run_gate;

    assign sample_tap    = second_pass ? TAP_LOW   : TAP_HIGH;
    assign threshold_tap = second_pass ? TAP_LOW_K : TAP_HIGH_K;

    always_ff @(negedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            tap      <= TAP_MID;
            arm      <= 1'b0;
            en       <= 1'b1;
            done     <= 1'b0;
            cmp_held <= 1'b0;
            run_gate <= 1'b0;
        end else begin
            case (state)
                CALIBRATE: begin
                    case (phase)
                        3'd0, 3'd1: tap <= sample_tap;
                        3'd2, 3'd3: tap <= TAP_MID;
                        default:    tap <= threshold_tap;
                    endcase
                    arm      <= (phase == 3'd2);
                    run_gate <= (phase == 3'd2) || (phase == 3'd3);
                    if (phase == 3'd5) cmp_held <= cmp;
                end

                FINISHED: begin
                    tap  <= TAP_MID;
                    arm  <= 1'b0;
                    en   <= 1'b0;
                    done <= 1'b1;
                    run_gate <= 1'b0;
                end

                // The last settle periods sample ahead of the first decision, so that it
                // does not start from the capacitors' power-up charge. The first of them
                // clocks arm = 0 into the run-window flip-flop, which has no reset of its
                // own; one edge clears it, and every further edge costs simulation time.
                default: begin
                    tap <= (periods >= 5'(FAST_PERIODS)) ? sample_tap : TAP_MID;
                    arm <= 1'b0;
                    run_gate <= (periods == 5'(FAST_PERIODS));
                end
            endcase
        end
    end

    // Clock gate for the run window: only the rising edges at t = 3 and t = 4
    // reach the analog side, so its level shifter and flip-flop rest between
    // decisions and after done. run_gate changes while clk is low, so the gated
    // clock cannot glitch, and both edges pass the same gate.
    assign rclk = clk & run_gate;

endmodule
