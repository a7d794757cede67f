// lr_control self-checking bench around the real-number model

`timescale 1ns/1ps

module control_tb;

    localparam real THERMAL_V = 25.85e-3;
    localparam real VBE = 0.50;
    localparam real DVBE = THERMAL_V * 2.0794415;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic length = 1'b0;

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

    lr_control dut (.*);

    lr_model #(.THERMAL_V(THERMAL_V), .VBE_UNIT(VBE)) model (
        .phi1, .phi2, .int_reset, .sum_v2, .cmp_clk, .sel_p, .sel_n, .sel_da, .sel_db, .sel_ea, .sel_eb,
        .sel_gnd, .t4_a, .t4_b, .t5_a, .t5_b, .t5_gnd, .dem_to_a, .dem_swap, .bs_i, .bs_t, .chop, .v_shunt, .int1_offset_i, .int1_offset_t,
        .cmp_i, .cmp_t, .vbe_lo, .vbe_hi, .int1_i, .int1_t
    );

    // 500 kHz clock
    always #1000 clk = ~clk;

    integer failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAILED: %s", what);
    endtask

    // one whole conversion, returned as bitstream means
    // The conversion that was running when the inputs changed is skipped.
    task automatic convert(output real mean_i, output real mean_t);
        real scale;
        @(posedge valid);
        @(posedge valid);
        scale = length ? 1024.0 * 1025.0 : 128.0 * 129.0;
        mean_i = real'(mu_i) / scale;
        mean_t = real'(mu_t) / scale;
    endtask

    // plain half means from the bitstream, taken once per cycle in slot 1
    real half_sum [2];
    integer half_count [2];
    always @(posedge sum_v2) begin
        half_sum[chop] += bs_i ? 1.0 : -1.0;
        half_count[chop]++;
    end

    task automatic clear_halves;
        half_sum[0] = 0.0;
        half_sum[1] = 0.0;
        half_count[0] = 0;
        half_count[1] = 0;
    endtask

    function automatic real ideal_i(input real volts);
        return 56.0 * volts / (10.0 * DVBE + VBE);
    endfunction

    function automatic real ideal_t();
        return 10.0 * DVBE / (10.0 * DVBE + VBE);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // DEM steps only after a cycle that integrated dV_BE, swap bit fastest
    integer dem_steps = 0;
    logic [8:0] last_to_a;
    logic last_swap, last_bs_t;
    logic [17:0] visited = '0;
    always @(posedge phi2) begin
        last_to_a = dem_to_a;
        last_swap = dem_swap;
        last_bs_t = bs_t;
    end
    logic [8:0] single;
    always @(negedge cmp_clk) if (rst_n) begin
        single = dem_swap ? ~dem_to_a : dem_to_a;
        if ($countones(single) != 1)
            fail($sformatf("DEM selects %0d single units", $countones(single)));
        for (int unit = 0; unit < 9; unit++)
            if (single[unit]) visited[2 * unit + dem_swap] = 1'b1;
    end
    always @(negedge rst_n) last_to_a = 'x;
    always @(posedge phi1) if (rst_n && !$isunknown(last_to_a)) begin
        if ({dem_to_a, dem_swap} != {last_to_a, last_swap}) begin
            dem_steps++;
            if (last_bs_t) fail("DEM stepped after a cycle that integrated V_BE");
            if (dem_swap == last_swap) fail("DEM step did not toggle the swap bit first");
        end
    end

    // integrators reset in the first cycle of each half only
    integer reset_cycles = 0;
    always @(posedge phi1) if (int_reset) reset_cycles++;

    // phase order from reset release
    // The first phase after release must be phi1, and then phi1, phi2 and the strobe follow each other in
    // that order. A phi2 before it would integrate onto the unreset int1.
    logic awaiting_phi1 = 1'b0;
    string last_phase = "";
    always @(posedge rst_n) begin
        awaiting_phi1 = 1'b1;
        last_phase = "";
    end
    always @(posedge phi1) if (rst_n) begin
        if (!awaiting_phi1 && last_phase != "strobe") fail($sformatf("phi1 after %s at %0t", last_phase, $time));
        awaiting_phi1 = 1'b0;
        last_phase = "phi1";
    end
    always @(posedge phi2) begin
        if (!rst_n || awaiting_phi1) fail($sformatf("phi2 before the first phi1 after reset at %0t", $time));
        else if (last_phase != "phi1") fail($sformatf("phi2 after %s at %0t", last_phase, $time));
        last_phase = "phi2";
    end
    always @(posedge cmp_clk) if (rst_n && !awaiting_phi1) begin
        if (last_phase != "phi2") fail($sformatf("strobe after %s at %0t", last_phase, $time));
        last_phase = "strobe";
    end

    // auto-zero window (design review R37)
    // Each amplifier auto-zeroes through phi1 and the slot before it, and never while phi2 integrates, so
    // int1's output switch is open from the end of phi2 until phi1 has ended.
    integer az_phi1 = 0, az_strobe = 0;
    always @(posedge phi2) if (az !== 1'b0) fail($sformatf("auto-zero while phi2 starts at %0t", $time));
    always @(negedge phi2) #1 if (az !== 1'b1) fail($sformatf("no auto-zero after phi2 at %0t", $time));
    always @(posedge phi1) #1 if (rst_n) begin
        if (az !== 1'b1) fail($sformatf("phi1 without auto-zero at %0t", $time));
        az_phi1++;
    end
    always @(posedge cmp_clk) #1 if (rst_n) begin
        if (az !== 1'b1) fail($sformatf("strobe slot without auto-zero at %0t", $time));
        az_strobe++;
    end
    always @(negedge phi1) #1 if (rst_n && az !== 1'b0) fail($sformatf("auto-zero past phi1 at %0t", $time));

    // reset, then release at release_ns after a rising clock edge and run ten cycles
    task automatic restart(input integer release_ns);
        @(posedge clk) #100 rst_n = 1'b0;
        #1000;
        if (phi1 !== 1'b1 || int_reset !== 1'b1 || az !== 1'b1)
            fail("the integrators are not held in auto-zero and reset while the logic is held");
        @(posedge clk) #(release_ns) rst_n = 1'b1;
        #40000;
    endtask

    integer release_points [4] = '{250, 750, 1250, 1750};

    real mean_i, mean_t, first, second, reference_i, reference_t, shifted;
    real inputs [7] = '{-13.0e-3, -9.36e-3, -1.0e-3, 0.0, 1.3e-3, 9.36e-3, 13.0e-3};

    initial begin
        $display("releasing reset at four points of the clock period");
        foreach (release_points[index]) restart(release_points[index]);

        // conversion accuracy over the input range
        foreach (inputs[index]) begin
            v_shunt = inputs[index];
            convert(mean_i, mean_t);
            $display("shunt %8.3f mV: mu_i %9.6f (ideal %9.6f), mu_t %9.6f (ideal %9.6f)",
                     1e3 * v_shunt, mean_i, ideal_i(v_shunt), mean_t, ideal_t());
            if (magnitude(mean_i - ideal_i(v_shunt)) > 1.5e-3) fail("mu_i beyond the quantization bound");
            if (magnitude(mean_t - ideal_t()) > 1.5e-3) fail("mu_t beyond the quantization bound");
        end

        // chopping with 1 mV on int1 of the current modulator
        $display("planting 1 mV on int1 of the current modulator");
        v_shunt = 5.0e-3;
        convert(reference_i, reference_t);
        int1_offset_i = 1.0e-3;
        @(posedge valid);
        clear_halves();
        @(posedge valid);
        mean_i = real'(mu_i) / (128 * 129);
        first = half_sum[0] / half_count[0];
        second = half_sum[1] / half_count[1];
        $display("halves %9.6f and %9.6f, sum %9.6f against %9.6f", first, second, mean_i, reference_i);
        if (magnitude(mean_i - reference_i) > 1e-3) fail("int1 offset not cancelled by chopping");
        if (magnitude(first - second) < 0.5 * 2 * ideal_i(1.0e-3)) fail("halves do not show the planted offset");
        int1_offset_i = 0.0;

        // temperature modulator with +-1 mV on its int1, long conversions
        $display("planting +-1 mV on int1 of the temperature modulator, 1024 cycles");
        length = 1'b1;
        int1_offset_t = 1.0e-3;
        convert(mean_i, shifted);
        int1_offset_t = -1.0e-3;
        convert(mean_i, mean_t);
        $display("mu_t %9.6f and %9.6f", shifted, mean_t);
        if (magnitude(shifted - mean_t) > 1.5e-4) fail("temperature modulator offset not cancelled");
        if (magnitude(mean_t - ideal_t()) > 1e-4) fail("mu_t beyond the bound at 1024 cycles");
        length = 1'b0;

        // sequencing
        $display("DEM stepped %0d times and visited %0d states", dem_steps, $countones(visited));
        if ($countones(visited) != 18) fail("DEM did not visit all 18 states");
        if (reset_cycles < 2) fail("integrators were not reset at the halves");
        if (az_phi1 == 0 || az_strobe == 0) fail("the auto-zero window was never checked");

        $display("failures = %0d", failures);
        $finish;
    end

    // stop a bench that hangs
    initial begin
        #200_000_000;
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
