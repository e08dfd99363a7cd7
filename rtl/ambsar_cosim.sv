module ambsar_cosim (
    input  logic [2:0]  din,
    output logic [18:0] dout
);

    // din: rst_n cmp clk; dout: valid dout[7:0] b[7:0] rst trk
    logic       trk, rst, valid;
    logic [7:0] b, code;

    ambsar_ctrl ctrl (
        .clk  (din[0]),
        .cmp  (din[1]),
        .rst_n(din[2]),
        .trk  (trk),
        .rst  (rst),
        .b    (b),
        .dout (code),
        .valid(valid)
    );

    assign dout = {valid, code, b, rst, trk};

endmodule
