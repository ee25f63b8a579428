`timescale 1ns/1ps

// One input and one output vector, because d_cosim maps ports by position.
// The bridge lists in the deck name the most significant bit first.
module cal_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [22:0] dout
);

    cal_ctrl ctrl (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .code     (dout[5:0]),
        .vcm_fast (dout[6]),
        .en       (dout[7]),
        .smp      (dout[8]),
        .sa       (dout[13:9]),
        .sb       (dout[18:14]),
        .arm      (dout[19]),
        .cclk     (dout[20]),
        .done     (dout[21]),
        .rclk     (dout[22])
    );

endmodule
