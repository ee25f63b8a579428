`timescale 1ns/1ps

// One input and one output vector, because d_cosim maps ports by position.
// The bridge lists in the deck name the most significant bit first.
module cal_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [17:0] dout
);

    cal_ctrl ctrl (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .code     (dout[5:0]),
        .vcm_fast (dout[6]),
        .en       (dout[7]),
        .smp      (dout[8]),
        .tap      (dout[13:9]),
        .arm      (dout[14]),
        .cclk     (dout[15]),
        .done     (dout[16]),
        .rclk     (dout[17])
    );

endmodule
