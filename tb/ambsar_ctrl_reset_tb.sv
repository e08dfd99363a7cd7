`timescale 1ns / 1ps

module ambsar_ctrl_reset_tb;

    localparam real PERIOD = 250.0;
    localparam int  CONVERSIONS = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       trk, rst, valid;
    logic [7:0] b, dout;

    ambsar_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .cmp  (cmp),
        .trk  (trk),
        .rst  (rst),
        .b    (b),
        .dout (dout),
        .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // every output bit, and the bits ever seen as x or z
    logic [18:0] outputs, unknown;
    int          samples;
    assign outputs = {valid, dout, b, rst, trk};

    task automatic sample();
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) begin
                if (!unknown[i]) $display("unknown output bit %0d at %t", i, $realtime);
                unknown[i] = 1'b1;
            end
        samples++;
    endtask

    // comparator decisions of a fixed pattern
    logic [15:0] lfsr = 16'hace1;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        unknown = '0;
        samples = 0;

        // rst_n and cmp start unknown, as at power-up; the reset is asynchronous, so the outputs
        // must be known before the first clock edge
        #(0.3 * PERIOD) rst_n = 1'b0;
        #1 sample();
        repeat (4) begin
            @(posedge clk) #1 sample();
            @(negedge clk) #1 sample();
        end

        @(negedge clk) rst_n = 1'b1;
        repeat (10 * CONVERSIONS) begin
            cmp  = lfsr[0];
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            #1 sample();
            @(posedge clk) #1 sample();
            @(negedge clk);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
