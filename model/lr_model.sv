// lector-rail real-number model of the analog core

`timescale 1ns/1ps

module lr_model #(
    parameter real UNIT_F      = 300e-15,
    parameter real T_UNIT_F    = 100e-15,
    parameter real CINT1_F     = 6e-12,
    parameter real CINT1_T_F   = 1e-12,
    parameter real INT2_GAIN   = 0.25,
    parameter real VMID        = 0.55,
    parameter real THERMAL_V   = 25.85e-3,
    parameter real VBE_UNIT    = 0.50
) (
    // conversion control
    input  logic       phi1,
    input  logic       phi2,
    input  logic       int_reset,
    input  logic       sum_v2,
    input  logic       cmp_clk,
    input  logic       sel_p,
    input  logic       sel_n,
    input  logic       sel_da,
    input  logic       sel_db,
    input  logic       sel_ea,
    input  logic       sel_eb,
    input  logic       sel_gnd,
    input  logic       t4_a,
    input  logic       t4_b,
    input  logic       t5_a,
    input  logic       t5_b,
    input  logic       t5_gnd,
    input  logic [8:0] dem_to_a,
    input  logic       dem_swap,
    input  logic       bs_i,
    input  logic       bs_t,
    input  logic       chop,
    // analog conditions
    input  real        v_shunt,
    input  real        int1_offset_i,
    input  real        int1_offset_t,
    output logic       cmp_i,
    output logic       cmp_t,
    output real        vbe_lo,
    output real        vbe_hi,
    output real        int1_i,
    output real        int1_t
);

    localparam int MAX_DC_TEMPS = 16;
    localparam int MAX_SETTLE_TEMPS = 8;
    localparam int MAX_SETTLE_INPUTS = 8;

    // parameter source
    // With +lr_parameters every figure below comes from the block simulations, passed as +NAME=VALUE by
    // lector_rail.model, and a missing one stops the run. Without it the model is the ideal loop with
    // mismatch-free diodes, as the logic bench uses it.
    bit from_blocks;
    real temp;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "lr_model: no parameter %s", name);
        return value;
    endfunction

    function automatic real optional(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    // capacitors and loop coefficients
    real cs1, cs2, cs3, cs4, cs5, cint1_i, cint1_t;
    real int2_gain_i, int2_gain_t, adder_i, adder_t;
    real leak1_i, leak2_i, leak1_t, leak2_t;
    real offset_i [0:1];
    real offset_t [0:1];
    real leakage_i, leakage_t, cmp_offset_i, cmp_offset_t;
    real noise_i, noise_t;
    integer noise_seed;

    // diode tables
    integer dc_temps, settle_temps, settle_inputs;
    real dc_temp [0:MAX_DC_TEMPS-1];
    real diode_a_table [0:MAX_DC_TEMPS-1][0:17];
    real diode_b_table [0:MAX_DC_TEMPS-1][0:17];
    real settle_temp [0:MAX_SETTLE_TEMPS-1];
    real settle_input [0:MAX_SETTLE_INPUTS-1];
    // settling error by temperature, input, role (0 low, 1 high), phase (0 phi1, 1 phi2), pos_ref and bit_t
    real settle_table [0:MAX_SETTLE_TEMPS-1][0:MAX_SETTLE_INPUTS-1][0:15];

    function automatic int settle_index(input int role, input int phase, input int pos_ref, input int bit_t);
        return 8 * role + 4 * phase + 2 * pos_ref + bit_t;
    endfunction

    initial begin
        from_blocks = $test$plusargs("lr_parameters");
        temp = optional("temp", 27.0);
        noise_seed = 1;
        if ($value$plusargs("seed=%d", noise_seed)) ;
        if (from_blocks) begin
            cs1 = required("cs1");
            cs2 = required("cs2");
            cs3 = required("cs3");
            cs4 = required("cs4");
            cs5 = required("cs5");
            cint1_i = required("cint1_i");
            cint1_t = required("cint1_t");
            int2_gain_i = required("int2_gain_i");
            int2_gain_t = required("int2_gain_t");
            adder_i = required("adder_i");
            adder_t = required("adder_t");
            leak1_i = required("leak1_i");
            leak2_i = required("leak2_i");
            leak1_t = required("leak1_t");
            leak2_t = required("leak2_t");
            offset_i[0] = required("offset_i_0");
            offset_i[1] = required("offset_i_1");
            offset_t[0] = required("offset_t_0");
            offset_t[1] = required("offset_t_1");
            leakage_i = required("leakage_i");
            leakage_t = required("leakage_t");
            cmp_offset_i = required("cmp_offset_i");
            cmp_offset_t = required("cmp_offset_t");
            noise_i = $test$plusargs("noise") ? required("noise_i") : 0.0;
            noise_t = $test$plusargs("noise") ? required("noise_t") : 0.0;

            dc_temps = int'(required("dc_temps"));
            if (dc_temps < 1 || dc_temps > MAX_DC_TEMPS) $fatal(1, "lr_model: %0d DC temperatures", dc_temps);
            for (int k = 0; k < dc_temps; k++) begin
                dc_temp[k] = required($sformatf("dc_temp_%0d", k));
                for (int s = 0; s < 18; s++) begin
                    diode_a_table[k][s] = required($sformatf("diode_a_%0d_%0d", k, s));
                    diode_b_table[k][s] = required($sformatf("diode_b_%0d_%0d", k, s));
                end
            end

            settle_temps = int'(required("settle_temps"));
            settle_inputs = int'(required("settle_inputs"));
            if (settle_temps < 1 || settle_temps > MAX_SETTLE_TEMPS || settle_inputs < 1
                || settle_inputs > MAX_SETTLE_INPUTS)
                $fatal(1, "lr_model: %0d settling temperatures, %0d inputs", settle_temps, settle_inputs);
            for (int k = 0; k < settle_temps; k++) settle_temp[k] = required($sformatf("settle_temp_%0d", k));
            for (int m = 0; m < settle_inputs; m++) settle_input[m] = required($sformatf("settle_input_%0d", m));
            for (int k = 0; k < settle_temps; k++)
                for (int m = 0; m < settle_inputs; m++)
                    for (int role = 0; role < 2; role++)
                        for (int phase = 0; phase < 2; phase++)
                            for (int r = 0; r < 2; r++)
                                for (int b = 0; b < 2; b++)
                                    settle_table[k][m][settle_index(role, phase, r, b)] = required(
                                        $sformatf("settle_%s_%s_%0d%0d_%0d_%0d", role ? "hi" : "lo",
                                                  phase ? "phi2" : "phi1", r, b, k, m));
        end else begin
            cs1 = 56 * UNIT_F;
            cs2 = 10 * UNIT_F;
            cs3 = UNIT_F;
            cs4 = 10 * T_UNIT_F;
            cs5 = T_UNIT_F;
            cint1_i = CINT1_F;
            cint1_t = CINT1_T_F;
            int2_gain_i = INT2_GAIN;
            int2_gain_t = INT2_GAIN;
            adder_i = 2.0;
            adder_t = 2.0;
            leak1_i = 0.0;
            leak2_i = 0.0;
            leak1_t = 0.0;
            leak2_t = 0.0;
            offset_i = '{0.0, 0.0};
            offset_t = '{0.0, 0.0};
            leakage_i = 0.0;
            leakage_t = 0.0;
            cmp_offset_i = 0.0;
            cmp_offset_t = 0.0;
            noise_i = 0.0;
            noise_t = 0.0;
            dc_temps = 0;
            settle_temps = 0;
            settle_inputs = 0;
        end
    end

    // interpolation
    // Piecewise linear between grid points, and the end segments carried on outside the grid.
    function automatic int dc_segment(input real x);
        int low = 0;
        for (int k = 1; k < dc_temps - 1; k++) if (x >= dc_temp[k]) low = k;
        return low;
    endfunction

    function automatic int temp_segment(input real x);
        int low = 0;
        for (int k = 1; k < settle_temps - 1; k++) if (x >= settle_temp[k]) low = k;
        return low;
    endfunction

    function automatic int input_segment(input real x);
        int low = 0;
        for (int m = 1; m < settle_inputs - 1; m++) if (x >= settle_input[m]) low = m;
        return low;
    endfunction

    function automatic real share(input real x, input real x0, input real x1);
        return (x1 == x0) ? 0.0 : (x - x0) / (x1 - x0);
    endfunction

    // settled diode voltage of one DEM state at the die temperature
    function automatic real settled(input int diode, input int state);
        int k;
        real w, low, high;
        if (dc_temps == 1) return diode ? diode_b_table[0][state] : diode_a_table[0][state];
        k = dc_segment(temp);
        w = share(temp, dc_temp[k], dc_temp[k + 1]);
        low = diode ? diode_b_table[k][state] : diode_a_table[k][state];
        high = diode ? diode_b_table[k + 1][state] : diode_a_table[k + 1][state];
        return low + w * (high - low);
    endfunction

    // settling error at the end of a phase, over temperature and input
    function automatic real settle_error(input int role, input int phase, input int pos_ref, input int bit_t);
        int k, m, index, k1, m1;
        real wt, wm, e00, e01, e10, e11;
        index = settle_index(role, phase, pos_ref, bit_t);
        k = temp_segment(temp);
        m = input_segment(v_shunt);
        k1 = (settle_temps > 1) ? k + 1 : k;
        m1 = (settle_inputs > 1) ? m + 1 : m;
        wt = share(temp, settle_temp[k], settle_temp[k1]);
        wm = share(v_shunt, settle_input[m], settle_input[m1]);
        e00 = settle_table[k][m][index];
        e01 = settle_table[k][m1][index];
        e10 = settle_table[k1][m][index];
        e11 = settle_table[k1][m1][index];
        return (1 - wt) * ((1 - wm) * e00 + wm * e01) + wt * ((1 - wm) * e10 + wm * e11);
    endfunction

    // DEM state as the logic numbers it: twice the single unit, plus the swap
    function automatic int dem_state(input logic [8:0] to_a, input logic swap);
        logic [8:0] single;
        single = swap ? ~to_a : to_a;
        for (int unit = 0; unit < 9; unit++) if (single[unit]) return 2 * unit + swap;
        return 0;
    endfunction

    // ideal diodes, from the steered unit currents
    // V_BE = V_BE(one unit) + V_T ln(I / I_unit)
    function automatic real ideal_diode(input int diode, input logic [8:0] to_a);
        real units = 0.0;
        for (int unit = 0; unit < 9; unit++) if (to_a[unit] != diode) units += 1.0;
        return VBE_UNIT + THERMAL_V * $ln(units);
    endfunction

    real v_a, v_b;
    always @(dem_to_a or dem_swap) begin
        if (from_blocks) begin
            v_a = settled(0, dem_state(dem_to_a, dem_swap));
            v_b = settled(1, dem_state(dem_to_a, dem_swap));
        end else begin
            v_a = ideal_diode(0, dem_to_a);
            v_b = ideal_diode(1, dem_to_a);
        end
        vbe_lo = dem_swap ? v_b : v_a;
        vbe_hi = dem_swap ? v_a : v_b;
    end

    // conditions of the cycle
    // DEM steps on the edge that ends phi2, so the state, the selects and the applied bits are taken just
    // after each phase begins and used when it ends.
    logic [8:0] phase_to_a;
    logic phase_swap, phase_pos_ref, phase_bit_t, phase_chop;
    logic [11:0] phase_sel;
    always @(posedge phi1 or posedge phi2) #1 begin
        phase_to_a = dem_to_a;
        phase_swap = dem_swap;
        phase_pos_ref = bs_i ^ chop;
        phase_bit_t = bs_t;
        phase_chop = chop;
        phase_sel = {sel_p, sel_n, sel_da, sel_db, sel_ea, sel_eb, sel_gnd, t4_a, t4_b, t5_a, t5_b, t5_gnd};
    end

    // diode voltages as the plates sample them at the end of a phase
    real sample_a, sample_b;
    task automatic sample_diodes(input int phase);
        real settled_a, settled_b;
        if (from_blocks) begin
            settled_a = settled(0, dem_state(phase_to_a, phase_swap));
            settled_b = settled(1, dem_state(phase_to_a, phase_swap));
            // diode A is the low one unless swapped
            sample_a = settled_a + settle_error(phase_swap, phase, phase_pos_ref, phase_bit_t);
            sample_b = settled_b + settle_error(!phase_swap, phase, phase_pos_ref, phase_bit_t);
        end else begin
            sample_a = ideal_diode(0, phase_to_a);
            sample_b = ideal_diode(1, phase_to_a);
        end
    endtask

    // bottom plates at the end of a phase
    real plate [1:5];
    task automatic sample_plates(input int phase);
        sample_diodes(phase);
        plate[1] = phase_sel[11] ? v_shunt : 0.0;
        plate[2] = phase_sel[9] ? sample_a : sample_b;
        plate[3] = phase_sel[7] ? sample_a : (phase_sel[6] ? sample_b : 0.0);
        plate[4] = phase_sel[4] ? sample_a : sample_b;
        plate[5] = phase_sel[2] ? sample_a : (phase_sel[1] ? sample_b : 0.0);
    endtask

    real sampled [1:5];
    always @(negedge phi1) begin
        sample_plates(0);
        for (int index = 1; index <= 5; index++) sampled[index] = plate[index];
    end

    // integrators
    // int1 takes the plates' change from phi1 to phi2, its own offset in each chop state, the input switches'
    // leakage, which follows the input's sign, and a noise sample; int2 takes int1's new output in the same
    // slot. Each keeps 1 - leak of its state from one cycle to the next.
    real int2_i, int2_t, held_i, held_t;
    initial begin
        int1_i = VMID;
        int2_i = VMID;
        int1_t = VMID;
        int2_t = VMID;
        held_i = VMID;
        held_t = VMID;
    end

    always @(posedge int_reset) begin
        int1_i = VMID;
        int2_i = VMID;
        int1_t = VMID;
        int2_t = VMID;
    end

    function automatic real gaussian();
        return real'($dist_normal(noise_seed, 0, 1_000_000)) / 1.0e6;
    endfunction

    real input_sign, charge_i, charge_t;
    always @(negedge phi2) begin
        sample_plates(1);
        input_sign = phase_chop ? -1.0 : 1.0;

        charge_i = cs1 * (sampled[1] - plate[1] + int1_offset_i + offset_i[phase_chop]
                          + input_sign * leakage_i + noise_i * gaussian())
                   + cs2 * (sampled[2] - plate[2]) + cs3 * (sampled[3] - plate[3]);
        int1_i = VMID + (1.0 - leak1_i) * (int1_i - VMID) + charge_i / cint1_i;
        int2_i = VMID + (1.0 - leak2_i) * (int2_i - VMID) - int2_gain_i * (int1_i - VMID);

        charge_t = cs4 * (sampled[4] - plate[4] + int1_offset_t + offset_t[phase_chop]
                          + input_sign * leakage_t + noise_t * gaussian())
                   + cs5 * (sampled[5] - plate[5]);
        int1_t = VMID + (1.0 - leak1_t) * (int1_t - VMID) + charge_t / cint1_t;
        int2_t = VMID + (1.0 - leak2_t) * (int2_t - VMID) - int2_gain_t * (int1_t - VMID);
    end

    // adder samples int2 in slot 1
    always @(negedge sum_v2) begin
        held_i = int2_i;
        held_t = int2_t;
    end

    // comparators strobe at the start of slot 3
    always @(posedge cmp_clk) begin
        cmp_i = adder_i * (int1_i - VMID) - (held_i - VMID) > cmp_offset_i;
        cmp_t = adder_t * (int1_t - VMID) - (held_t - VMID) > cmp_offset_t;
    end

endmodule
