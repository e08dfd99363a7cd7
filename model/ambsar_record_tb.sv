`timescale 1ns / 1ps

module ambsar_record_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        iin = 0.0;
    logic [4:0] trim;
    logic [7:0] dout;
    logic       valid;

    ambsar_model dut (
        .clk  (clk),
        .rst_n(rst_n),
        .iin  (iin),
        .trim (trim),
        .dout (dout),
        .valid(valid)
    );

    real    period;
    real    word;
    string  inputs_path;
    string  codes_path;
    integer inputs_file;
    integer codes_file;
    integer count;
    real    current;

    always #(period / 2.0) clk = ~clk;

    // one input a conversion, set while the converter tracks; one code a line out
    initial begin
        if (!$value$plusargs("fclk=%g", period))
            period = 4e6;
        period = 1e9 / period;
        if (!$value$plusargs("trim=%g", word))
            word = 16.0;
        trim = 5'(int'(word));
        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path)) begin
            $display("error: +inputs=FILE and +codes=FILE are needed");
            $finish(1);
        end
        inputs_file = $fopen(inputs_path, "r");
        if (inputs_file == 0) begin
            $display("error: cannot read %s", inputs_path);
            $finish(1);
        end
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) begin
            $display("error: cannot write %s", codes_path);
            $finish(1);
        end

        #(period / 4.0) rst_n = 1'b1;
        count = 0;
        while ($fscanf(inputs_file, "%g", current) == 1) begin
            iin = current;
            @(posedge valid);
            $fdisplay(codes_file, "%0d", dout);
            count++;
        end
        if (!$feof(inputs_file)) begin
            $display("error: %s: not a current after line %0d", inputs_path, count);
            $finish(1);
        end
        $fclose(codes_file);
        $display("conversions = %0d", count);
        $finish;
    end

endmodule
