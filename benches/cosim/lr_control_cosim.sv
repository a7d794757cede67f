// lector-rail control for d_cosim

`timescale 1ns/1ps

module lr_control_cosim (
    input  wire [4:0]  in_bits,
    output wire [31:0] out_bits
);

    wire        phi1, phi2, az, int_reset, sum_reset, sum_v2, cmp_clk;
    wire        sel_p, sel_n, sel_da, sel_db, sel_ea, sel_eb, sel_gnd;
    wire        t4_a, t4_b, t5_a, t5_b, t5_gnd, dem_swap, bs_i, bs_t, chop, valid;
    wire [8:0]  dem_to_a;
    wire signed [23:0] mu_i;
    wire [23:0] mu_t;

    lr_control control (
        .clk(in_bits[4]), .rst_n(in_bits[3]), .length(in_bits[2]), .cmp_i(in_bits[1]), .cmp_t(in_bits[0]),
        .phi1(phi1), .phi2(phi2), .az(az), .int_reset(int_reset), .sum_reset(sum_reset), .sum_v2(sum_v2),
        .cmp_clk(cmp_clk), .sel_p(sel_p), .sel_n(sel_n), .sel_da(sel_da), .sel_db(sel_db),
        .sel_ea(sel_ea), .sel_eb(sel_eb), .sel_gnd(sel_gnd), .t4_a(t4_a), .t4_b(t4_b), .t5_a(t5_a), .t5_b(t5_b),
        .t5_gnd(t5_gnd),
        .dem_to_a(dem_to_a), .dem_swap(dem_swap), .bs_i(bs_i), .bs_t(bs_t), .chop(chop),
        .mu_i(mu_i), .mu_t(mu_t), .valid(valid)
    );

    // report progress and each conversion
    always @(posedge int_reset)
        $display("half %0d starts at %0t ns", chop, $time);
    always @(posedge valid)
        $display("conversion at %0t ns: mu_i = %0d mu_t = %0d", $time, mu_i, mu_t);

    // count cycles for the bench's progress report
    integer cycles_done = 0;
    always @(posedge phi2) begin
        cycles_done = cycles_done + 1;
        if (cycles_done % 16 == 0) $display("cycle %0d", cycles_done);
    end

    // d_cosim lists vector bits from the most significant down, so the first net of the
    // bench's lists is bit 4 of in_bits and bit 31 of out_bits
    // Keep to 32 outputs: with 33, ngspice took minutes for the first microsecond, so valid is left out.
    // The conversion's own report above still follows it.
    assign out_bits = {phi1, phi2, az, int_reset, sum_reset, sum_v2, cmp_clk,
                       sel_p, sel_n, sel_da, sel_db, sel_ea, sel_eb, sel_gnd,
                       t4_a, t4_b, t5_a, t5_b, t5_gnd,
                       dem_to_a[0], dem_to_a[1], dem_to_a[2], dem_to_a[3], dem_to_a[4],
                       dem_to_a[5], dem_to_a[6], dem_to_a[7], dem_to_a[8], dem_swap,
                       bs_i, bs_t, chop};

endmodule
