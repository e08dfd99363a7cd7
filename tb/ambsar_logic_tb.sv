`timescale 1ns / 1ps

module ambsar_logic_tb;

    localparam real LSB = 200e-9;
    localparam int  CYCLES = 10;
    localparam int  RANDOM_SLOW = 512;
    localparam int  RANDOM_FAST = 256;

    logic       clk = 1'b0;
    logic       rst_n;
    real        iin = 0.0;
    logic [7:0] dout;
    logic       valid;
    real        half_period = 125.0;

    ambsar_model dut (
        .clk  (clk),
        .rst_n(rst_n),
        .iin  (iin),
        .trim (5'd16),
        .dout (dout),
        .valid(valid)
    );

    always #(half_period) clk = ~clk;

    // check counts
    int checks = 0;
    int failures = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("failed at %t: %s", $realtime, what);
        end
    endtask

    function automatic int ideal(input real current);
        real codes;
        codes = current / LSB;
        if (codes < 0.0)
            return 0;
        if (codes >= 256.0)
            return 255;
        return $rtoi($floor(codes));
    endfunction

    // dout and valid may change only at a rising clock edge or when reset is asserted
    realtime last_rise = -1.0;
    realtime last_reset = -1.0;
    logic    watching = 1'b0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(dout or valid)
        if (watching)
            check($realtime == last_rise || $realtime == last_reset,
                  $sformatf("dout %0d, valid %b changed between clock edges", dout, valid));

    // one conversion, back to back with the last; the input is held over the whole conversion, so the
    // expected code does not depend on where the model samples it
    int   code = 0;
    logic seen [0:255];

    task automatic convert(input real current);
        int expected;
        expected = ideal(current);
        iin = current;
        for (int rise = 1; rise <= CYCLES; rise++) begin
            @(posedge clk) #1;
            check(valid === (rise == CYCLES),
                  $sformatf("valid %b after edge %0d of the conversion", valid, rise));
            if (rise == CYCLES) begin
                check(dout === 8'(expected),
                      $sformatf("dout %0d, expected %0d at %.4f LSB", dout, expected, current / LSB));
                if (!$isunknown(dout))
                    seen[dout] = 1'b1;
            end else begin
                check(dout === 8'(code),
                      $sformatf("dout %0d changed from %0d after edge %0d", dout, code, rise));
            end
        end
        code = expected;
    endtask

    // asynchronous: the outputs clear before any clock edge
    task automatic reset(input int edges);
        rst_n = 1'b0;
        #1 check(dout === 8'h00 && valid === 1'b0,
                 $sformatf("dout %0d, valid %b in reset", dout, valid));
        repeat (edges) begin
            @(posedge clk) #1;
            check(dout === 8'h00 && valid === 1'b0,
                  $sformatf("dout %0d, valid %b in reset after a clock edge", dout, valid));
        end
        @(negedge clk) rst_n = 1'b1;
        code = 0;
    endtask

    // fixed-seed uniform numbers in [0, 1)
    logic [31:0] state = 32'd20261224;

    function automatic real uniform();
        state = state * 32'd1664525 + 32'd1013904223;
        return real'(state) / 4294967296.0;
    endfunction

    // inputs off the transitions by at least a thousandth of an LSB
    function automatic real random_input();
        real codes;
        codes = uniform() * 257.0 - 0.5;
        if (codes - $floor(codes) < 1e-3)
            codes += 2e-3;
        return codes * LSB;
    endfunction

    // bit patterns that toggle every bit from one conversion to the next
    task automatic swings();
        real codes [0:7] = '{255.5, 0.5, 255.5, 170.5, 85.5, 128.5, 127.5, 0.5};
        foreach (codes[i])
            convert(codes[i] * LSB);
    endtask

    int covered;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        foreach (seen[i])
            seen[i] = 1'b0;

        // reset at power-up, from unknown so that the register sees an edge, then release
        rst_n = 1'b0;
        #1 check(dout === 8'h00 && valid === 1'b0,
                 $sformatf("dout %0d, valid %b after reset at power-up", dout, valid));
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        watching = 1'b1;

        // 4 MHz: ramp in quarter-LSB steps from below zero to above full scale, then random inputs
        for (int step = -2; step <= 1025; step++)
            convert((step / 4.0 + 0.125) * LSB);
        covered = 0;
        foreach (seen[i])
            covered += seen[i];
        check(covered == 256, $sformatf("the ramp gave %0d of the 256 codes", covered));

        repeat (RANDOM_SLOW)
            convert(random_input());
        swings();

        // reset in the middle of a conversion, then a clean conversion from its release
        iin = 200.5 * LSB;
        repeat (5) begin
            @(posedge clk) #1;
            check(valid === 1'b0, "valid before a reset in the middle of a conversion");
        end
        #(half_period / 2.0) reset(2);
        convert(77.5 * LSB);
        convert(200.5 * LSB);

        // 8 MHz, changed in reset
        @(negedge clk) rst_n = 1'b0;
        half_period = 62.5;
        reset(2);
        repeat (RANDOM_FAST)
            convert(random_input());
        swings();
        iin = 33.5 * LSB;
        repeat (7) @(posedge clk);
        #(half_period / 2.0) reset(1);
        convert(222.5 * LSB);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bound on simulated time, past which the figure is never printed
    initial begin
        #10_000_000;
        $display("time limit reached");
        $finish;
    end

endmodule
