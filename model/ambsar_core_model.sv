`timescale 1ns / 1ps

module ambsar_core_model (
    input  logic       trk,
    input  logic       rst,
    input  logic [7:0] b,
    input  real        iin,
    input  logic [4:0] trim,
    output logic       cmp
);

    // parameters in SI units, from plusargs; the defaults are the ideal converter
    real    bit_current [0:7];
    real    zero_current;
    real    measured_word;
    real    th_gain;
    real    th_offset;
    real    th_square;
    real    th_droop;
    real    noise_rms;
    real    cmp_threshold;
    real    cmp_delay_one;
    real    cmp_charge_one;
    real    cmp_delay_zero;
    real    cmp_charge_zero;
    integer noise_seed;

    function automatic real argument(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%g"}, value))
            return value;
        return fallback;
    endfunction

    initial begin
        for (int k = 0; k < 8; k++)
            bit_current[k] = argument($sformatf("i_b%0d", k), 2.0 ** k * 200e-9);
        zero_current    = argument("i_zero", 0.0);
        measured_word   = argument("trim_word", 16.0);
        th_gain         = argument("th_gain", 1.0);
        th_offset       = argument("th_offset", 0.0);
        th_square       = argument("th_square", 0.0);
        th_droop        = argument("th_droop", 0.0);
        noise_rms       = argument("noise_rms", 0.0);
        cmp_threshold   = argument("cmp_threshold", 0.0);
        cmp_delay_one   = argument("cmp_delay_one", 0.0);
        cmp_charge_one  = argument("cmp_charge_one", 0.0);
        cmp_delay_zero  = argument("cmp_delay_zero", 0.0);
        cmp_charge_zero = argument("cmp_charge_zero", 0.0);
        noise_seed      = int'(argument("noise_seed", 1.0));
    end

    // trim mirror's unit current, relative to word 16
    function automatic real unit_current(input real word);
        return 1.0 + (word - 16.0) / 256.0;
    endfunction

    function automatic real dac_current(input logic [7:0] code);
        real sum;
        sum = 0.0;
        for (int k = 0; k < 8; k++)
            if (code[k])
                sum += bit_current[k];
        return zero_current + sum * unit_current(real'(trim)) / unit_current(measured_word);
    endfunction

    // $dist_normal is integer, so the sample is drawn in millionths
    function automatic real gaussian();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // track-and-hold: one noise sample a conversion
    real held;
    real hold_time;

    always @(negedge trk) begin
        hold_time = $realtime;
        held = th_offset + th_gain * iin + th_square * iin * iin + noise_rms * gaussian();
    end

    function automatic real held_now();
        return held + th_droop * ($realtime - hold_time) * 1e-9;
    endfunction

    // comparator: time to decide grows as the overdrive shrinks, and may be negative where the decision is
    // already made in reset. An undecided output leaves cmp where the last decision put it, as the logic's
    // input bridge passes no level between its thresholds
    real    overdrive;
    real    decision_time;
    integer releases = 0;

    initial cmp = 1'b0;

    task automatic resolve(input integer release_number, input logic decision, input real delay);
        #(delay) if (release_number == releases && !rst)
            cmp = decision;
    endtask

    always @(negedge rst) begin
        releases++;
        overdrive = held_now() - dac_current(b) - cmp_threshold;
        if (overdrive > 0.0)
            decision_time = cmp_delay_one + cmp_charge_one / overdrive;
        else if (overdrive < 0.0)
            decision_time = cmp_delay_zero - cmp_charge_zero / overdrive;
        if (overdrive != 0.0)
            fork
                resolve(releases, overdrive > 0.0, decision_time > 0.0 ? 1e9 * decision_time : 0.0);
            join_none
    end

endmodule
