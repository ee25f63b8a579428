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
    localparam logic [5:0] CODE_RESET       = 6'd32;

    // reset synchroniser: asserts at once, releases on the second rising edge
    logic [SYNC_STAGES-1:0] rst_sync;
    logic                   rst_core_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= '0;
        else        rst_sync <= {rst_sync[SYNC_STAGES-2:0], 1'b1};

    assign rst_core_n = rst_sync[SYNC_STAGES-1];

    // A decision takes four periods, in half periods from the code step:
    //   0  code step, sampling starts, comparator reset, arm cleared
    //   3  top switches open, plates to the shared tap (the kick)
    //   4  rclk rises and runwin opens the run window
    //   6  arm rises and closes it, threshold tap selected
    //   7  comparator clocked, rclk falls; cmp is taken at the next 0
    // Lines that may move together share an edge, because every analog control
    // edge costs simulation time. The replica orders the plate moves within an
    // edge: the shared tap waits for smp to fall, and the threshold tap for run.
    //
    // Timing exception: rclk, cclk, smp and tap move on both edges. Each is the
    // exclusive or of a rising-edge and a falling-edge register, and an edge
    // writes only its own register, so an output changes once and cannot
    // glitch. rclk must fall before arm, because runwin forms run as rclk and
    // not arm.
    logic       calibrating, finished;
    logic [4:0] periods;   // whole periods since reset release
    logic [1:0] phase;     // falling edges within a decision
    logic [2:0] bit_index;
    logic       second_pass;
    logic [5:0] first_code;
    logic [7:0] rise_half, fall_half;

    logic       keep;
    logic [5:0] decided;
    logic [5:0] code_mean;
    logic [4:0] sample_tap, threshold_tap;

    assign {rclk, cclk, smp, tap} = rise_half ^ fall_half;

    assign keep          = second_pass ? cmp : !cmp;
    assign decided       = keep ? code : (code & ~(6'd1 << bit_index));
    assign code_mean     = 6'(({1'b0, first_code} + {1'b0, decided} + 7'd1) >> 1);  // rounded half up
    assign sample_tap    = second_pass ? TAP_LOW   : TAP_HIGH;
    assign threshold_tap = second_pass ? TAP_LOW_K : TAP_HIGH_K;

    // settle periods, then half periods 3 and 7 of each decision
    always_ff @(negedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            calibrating <= 1'b0;
            periods     <= 5'(SYNC_STAGES - 1);
            phase       <= '0;
            vcm_fast    <= 1'b1;
            fall_half   <= '0;
        end else if (!calibrating) begin
            periods <= periods + 5'd1;
            if (periods + 5'd1 == 5'(FAST_PERIODS)) vcm_fast <= 1'b0;
            if (periods + 5'd1 == 5'(SETTLE_PERIODS)) calibrating <= 1'b1;
        end else if (!finished) begin
            phase <= phase + 2'd1;
            if (phase == 2'd1) fall_half <= {3'b000, TAP_MID} ^ rise_half;
            if (phase == 2'd3) fall_half <= {3'b010, threshold_tap} ^ rise_half;
        end
    end

    // half periods 0, 4 and 6, and the SAR step at 0
    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            finished    <= 1'b0;
            bit_index   <= 3'd5;
            second_pass <= 1'b0;
            first_code  <= CODE_RESET;
            code        <= CODE_RESET;
            arm         <= 1'b0;
            en          <= 1'b1;
            done        <= 1'b0;
            // The top plates follow m1 and m2 from reset on. Sampling first at the
            // end of the settle periods dumped the plates' power-up charge into the
            // filter and drove both conveyors into overload.
            rise_half   <= {3'b001, TAP_HIGH};
        end else if (calibrating && !finished) begin
            case (phase)
                2'd2: rise_half <= {3'b100, TAP_MID} ^ fall_half;
                2'd3: begin
                    arm       <= 1'b1;
                    rise_half <= {3'b100, threshold_tap} ^ fall_half;
                end
                2'd0: if (cclk) begin
                    arm <= 1'b0;
                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        code      <= decided | (6'd1 << (bit_index - 3'd1));
                        rise_half <= {3'b001, sample_tap} ^ fall_half;
                    end else if (!second_pass) begin
                        second_pass <= 1'b1;
                        first_code  <= decided;
                        bit_index   <= 3'd5;
                        code        <= CODE_RESET;
                        rise_half   <= {3'b001, TAP_LOW} ^ fall_half;
                    end else begin
                        // done parks the replica: top switches open, plates on the
                        // shared tap, and the dump follower hands iin back to n1
                        finished  <= 1'b1;
                        code      <= code_mean;
                        en        <= 1'b0;
                        done      <= 1'b1;
                        rise_half <= {3'b000, TAP_MID} ^ fall_half;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
