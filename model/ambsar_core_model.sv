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
    real    cmp_delay;
    real    cmp_charge;
    integer cmp_reset_state;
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
        cmp_delay       = argument("cmp_delay", 0.0);
        cmp_charge      = argument("cmp_charge", 0.0);
        cmp_reset_state = int'(argument("cmp_reset_state", 2.0));
        noise_seed      = int'(argument("noise_seed", 1.0));
    end

    // unit current of the trim mirror, relative to word 16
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

    // one gaussian sample per conversion; $dist_normal is integer, so it is drawn in millionths
    function automatic real gaussian();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // track-and-hold
    real held;
    real hold_time;

    always @(negedge trk) begin
        hold_time = $realtime;
        held = th_offset + th_gain * iin + th_square * iin * iin + noise_rms * gaussian();
    end

    // comparator: integrates from reset release; an undecided output shows its reset state, or the last
    // decision where the reset state lies between the logic's thresholds
    real    overdrive;
    integer releases = 0;

    initial cmp = 1'b0;

    task automatic resolve(input integer release_number, input logic decision, input real delay);
        #(delay) if (release_number == releases && !rst)
            cmp = decision;
    endtask

    always @(negedge rst) begin
        releases++;
        overdrive = held + th_droop * ($realtime - hold_time) * 1e-9 - dac_current(b) - cmp_threshold;
        if (cmp_reset_state == 0)
            cmp = 1'b0;
        else if (cmp_reset_state == 1)
            cmp = 1'b1;
        if (overdrive != 0.0)
            fork
                resolve(releases, overdrive > 0.0,
                        1e9 * (cmp_delay + cmp_charge / (overdrive > 0.0 ? overdrive : -overdrive)));
            join_none
    end

endmodule
