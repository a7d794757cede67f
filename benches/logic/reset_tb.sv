// lr_control reset test

`timescale 1ns/1ps

module reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic length = 1'b0;
    logic cmp_i = 1'b0;
    logic cmp_t = 1'b0;

    wire phi1, phi2, az, int_reset, sum_reset, sum_v2, cmp_clk;
    wire sel_p, sel_n, sel_da, sel_db, sel_ea, sel_eb, sel_gnd;
    wire t4_a, t4_b, t5_a, t5_b, t5_gnd, dem_swap, bs_i, bs_t, chop, valid;
    wire [8:0] dem_to_a;
    wire signed [23:0] mu_i;
    wire [23:0] mu_t;

    lr_control dut (.*);

    // 500 kHz clock
    always #1000 clk = ~clk;

    // every output bit, 81 in all; the vector's width and the loop below follow the concatenation
    wire [80:0] outputs = {phi1, phi2, az, int_reset, sum_reset, sum_v2, cmp_clk, sel_p, sel_n, sel_da,
                           sel_db, sel_ea, sel_eb, sel_gnd, t4_a, t4_b, t5_a, t5_b, t5_gnd, dem_to_a, dem_swap,
                           bs_i, bs_t, chop, valid, mu_i, mu_t};

    integer unknown_bits = 0;
    integer checks = 0;

    // count unknown output bits at both edges
    task automatic check(input string when);
        integer bit_index;
        for (bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_bits++;
                if (unknown_bits <= 10)
                    $display("unknown output bit %0d %s at %0t ns", bit_index, when, $time);
            end
        checks++;
    endtask

    // drive the comparators with a fixed pattern
    always @(negedge clk) begin
        cmp_i <= $random;
        cmp_t <= $random;
    end

    initial begin
        $display("asserting reset before the first clock edge");
        #10 rst_n = 1'b0;
        #10 check("in reset before any clock");
        repeat (8) begin
            @(posedge clk) #1 check("in reset");
            @(negedge clk) #1 check("in reset");
        end

        $display("releasing reset and running one conversion and a half");
        rst_n = 1'b1;
        repeat (4 * 384) begin
            @(posedge clk) #1 check("after release");
            @(negedge clk) #1 check("after release");
        end

        $display("asserting reset in the middle of a conversion");
        @(posedge clk) #300 rst_n = 1'b0;
        #10 check("after a second reset");
        repeat (4) @(negedge clk) #1 check("in the second reset");

        $display("checked %0d times", checks);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
