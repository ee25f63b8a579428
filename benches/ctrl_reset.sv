`timescale 1ns/1ps

// Reset test: every output of cal_ctrl is sampled on both clock edges from the
// first clock edge inside reset to well past done, with a second reset in the
// middle of a calibration. Any X or Z counts.
module ctrl_reset;

    localparam real PERIOD = 250.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       vcm_fast, en, smp, arm, cclk, rclk, done;
    logic [4:0] tap;

    cal_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // comparator answers alternate, so both branches of every decision run
    always @(posedge cclk) cmp <= ~cmp;

    int unknown = 0;
    int samples = 0;
    bit checking = 1'b0;

    always @(clk) begin
        #1;
        if (checking) begin
            samples++;
            if ((^{code, vcm_fast, en, smp, tap, arm, cclk, rclk, done}) === 1'bx)
                unknown++;
        end
    end

    initial begin
        @(posedge clk);
        checking = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (60) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (200) @(negedge clk);
        if (!done) unknown++;
        $display("samples = %0d", samples);
        $display("x_outputs = %0d", unknown);
        $finish;
    end

endmodule
