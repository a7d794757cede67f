// lector-rail model conversion run

`timescale 1ns/1ps

module lr_model_run;

    // run settings
    real amps = 0.0;
    real temp = 27.0;
    integer cycles = 128;
    integer conversions = 1;
    real shunt_ohm = 260e-6;
    real copper_tc = 3.9e-3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic length;
    wire phi1, phi2, az, int_reset, sum_reset, sum_v2, cmp_clk;
    wire sel_p, sel_n, sel_da, sel_db, sel_ea, sel_eb, sel_gnd;
    wire t4_a, t4_b, t5_a, t5_b, t5_gnd, dem_swap, bs_i, bs_t, chop, valid;
    wire [8:0] dem_to_a;
    wire signed [23:0] mu_i;
    wire [23:0] mu_t;
    wire cmp_i, cmp_t;
    real v_shunt = 0.0;
    real int1_offset_i = 0.0;
    real int1_offset_t = 0.0;
    real vbe_lo, vbe_hi, int1_i, int1_t;

    lr_control control (.*);

    lr_model model (
        .phi1, .phi2, .int_reset, .sum_v2, .cmp_clk, .sel_p, .sel_n, .sel_da, .sel_db, .sel_ea, .sel_eb,
        .sel_gnd, .t4_a, .t4_b, .t5_a, .t5_b, .t5_gnd, .dem_to_a, .dem_swap, .bs_i, .bs_t, .chop, .v_shunt,
        .int1_offset_i, .int1_offset_t, .cmp_i, .cmp_t, .vbe_lo, .vbe_hi, .int1_i, .int1_t
    );

    // 500 kHz clock from the board
    always #1000 clk = ~clk;

    // applied bits, one line a cycle, read in slot 2 of each cycle
    integer cycle = 0;
    always @(posedge phi2) begin
        if (cycle < 2 * cycles * conversions)
            $display("bit %0d %0d %0d %0d", cycle, bs_i, bs_t, chop);
        cycle++;
    end

    initial begin
        if ($value$plusargs("amps=%f", amps)) ;
        if ($value$plusargs("temp=%f", temp)) ;
        if ($value$plusargs("cycles=%d", cycles)) ;
        if ($value$plusargs("conversions=%d", conversions)) ;
        if (cycles != 128 && cycles != 1024) $fatal(1, "lr_model_run: a half has 128 or 1024 cycles, not %0d", cycles);
        length = (cycles == 1024);

        // shunt at the die temperature
        v_shunt = amps * shunt_ohm * (1.0 + copper_tc * (temp - 27.0));

        // release reset as the transistor bench does, 20 us after power-up
        #20_000 rst_n = 1'b1;
        wait (cycle >= 2 * cycles * conversions);
        #10;
        $display("done %0d", cycle);
        $finish;
    end

endmodule
