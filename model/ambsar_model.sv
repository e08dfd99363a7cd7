`timescale 1ns / 1ps

module ambsar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        iin,
    input  logic [4:0] trim,
    output logic [7:0] dout,
    output logic       valid
);

    logic       cmp;
    logic       trk;
    logic       rst;
    logic [7:0] b;

    ambsar_ctrl ctrl (
        .clk  (clk),
        .rst_n(rst_n),
        .cmp  (cmp),
        .trk  (trk),
        .rst  (rst),
        .b    (b),
        .dout (dout),
        .valid(valid)
    );

    ambsar_core_model core (
        .trk (trk),
        .rst (rst),
        .b   (b),
        .iin (iin),
        .trim(trim),
        .cmp (cmp)
    );

endmodule
