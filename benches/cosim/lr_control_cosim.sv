// lector-rail control for d_cosim

`timescale 1ns/1ps

module lr_control_cosim (
    input  wire [4:0]  in_bits,
    output wire [29:0] out_bits
);

    wire        phi1, phi2, int_reset, sum_reset, sum_v2, cmp_clk;
    wire        sel_p, sel_n, sel_dhi, sel_dlo, sel_be, sel_gnd;
    wire        t4_hi, t4_lo, t5_be, t5_gnd, dem_swap, bs_i, bs_t, chop, valid;
    wire [8:0]  dem_to_a;
    wire signed [23:0] mu_i;
    wire [23:0] mu_t;

    lr_control control (
        .clk(in_bits[4]), .rst_n(in_bits[3]), .length(in_bits[2]), .cmp_i(in_bits[1]), .cmp_t(in_bits[0]),
        .phi1(phi1), .phi2(phi2), .int_reset(int_reset), .sum_reset(sum_reset), .sum_v2(sum_v2),
        .cmp_clk(cmp_clk), .sel_p(sel_p), .sel_n(sel_n), .sel_dhi(sel_dhi), .sel_dlo(sel_dlo),
        .sel_be(sel_be), .sel_gnd(sel_gnd), .t4_hi(t4_hi), .t4_lo(t4_lo), .t5_be(t5_be), .t5_gnd(t5_gnd),
        .dem_to_a(dem_to_a), .dem_swap(dem_swap), .bs_i(bs_i), .bs_t(bs_t), .chop(chop),
        .mu_i(mu_i), .mu_t(mu_t), .valid(valid)
    );

    // report each conversion
    always @(posedge valid)
        $display("conversion at %0t ns: mu_i = %0d mu_t = %0d", $time, mu_i, mu_t);

    // d_cosim lists vector bits from the most significant down, so the first net of the
    // bench's lists is bit 4 of in_bits and bit 29 of out_bits
    assign out_bits = {phi1, phi2, int_reset, sum_reset, sum_v2, cmp_clk,
                       sel_p, sel_n, sel_dhi, sel_dlo, sel_be, sel_gnd,
                       t4_hi, t4_lo, t5_be, t5_gnd,
                       dem_to_a[0], dem_to_a[1], dem_to_a[2], dem_to_a[3], dem_to_a[4],
                       dem_to_a[5], dem_to_a[6], dem_to_a[7], dem_to_a[8], dem_swap,
                       bs_i, bs_t, chop, valid};

endmodule
