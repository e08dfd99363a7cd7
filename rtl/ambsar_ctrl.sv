module ambsar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       trk,
    output logic       rst,
    output logic [7:0] b,
    output logic [7:0] dout,
    output logic       valid
);

    // cycle of the 10-clock frame: 9 and 0 track, 1..8 decide
    logic [3:0] cycle;
    logic       tracking;
    logic [2:0] trial;

    // bit under trial in cycles 1..8: b7 first
    assign trial = 3'(4'd8 - cycle);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle    <= 4'd9;
            tracking <= 1'b1;
            b        <= 8'h00;
            dout     <= 8'h00;
            valid    <= 1'b0;
        end else begin
            case (cycle)
                4'd9: begin
                    cycle <= 4'd0;
                    valid <= 1'b0;
                end
                4'd0: begin
                    cycle    <= 4'd1;
                    tracking <= 1'b0;
                    b        <= 8'h80;
                end
                4'd8: begin
                    cycle    <= 4'd9;
                    tracking <= 1'b1;
                    dout     <= {b[7:1], cmp};
                    valid    <= 1'b1;
                    b        <= 8'h00;
                end
                default: begin
                    cycle <= cycle + 4'd1;
                    b[trial]        <= cmp;
                    b[trial - 3'd1] <= 1'b1;
                end
            endcase
        end
    end

    assign trk = tracking;

    // the comparator integrates only in the low half of a decision cycle
    assign rst = clk | tracking;

endmodule
