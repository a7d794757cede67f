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

    // mismatch of the nine units and the two arrays, zero unless a bench sets it
    real unit_error [0:8];
    real area_error [0:1];
    initial begin
        for (int unit = 0; unit < 9; unit++) unit_error[unit] = 0.0;
        area_error[0] = 0.0;
        area_error[1] = 0.0;
    end

    // diode voltages from the steered unit currents
    // V_BE = V_BE(one unit) + V_T ln(I / I_unit) - V_T ln(area), for each array
    real current_a, current_b, v_a, v_b;
    // Mismatch is set once at the start, so the DEM inputs alone trigger the sum.
    always @(dem_to_a or dem_swap) begin
        current_a = 0.0;
        current_b = 0.0;
        for (int unit = 0; unit < 9; unit++)
            if (dem_to_a[unit]) current_a += 1.0 + unit_error[unit];
            else                current_b += 1.0 + unit_error[unit];
        v_a = VBE_UNIT + THERMAL_V * ($ln(current_a) - $ln(1.0 + area_error[0]));
        v_b = VBE_UNIT + THERMAL_V * ($ln(current_b) - $ln(1.0 + area_error[1]));
        vbe_lo = dem_swap ? v_b : v_a;
        vbe_hi = dem_swap ? v_a : v_b;
    end

    // bottom plates follow whichever switch is closed
    real plate1, plate2, plate3, plate4, plate5;
    always @* if (sel_p) plate1 = v_shunt; else if (sel_n) plate1 = 0.0;
    always @* if (sel_da) plate2 = v_a; else if (sel_db) plate2 = v_b;
    always @* if (sel_ea) plate3 = v_a; else if (sel_eb) plate3 = v_b; else if (sel_gnd) plate3 = 0.0;
    always @* if (t4_a) plate4 = v_a; else if (t4_b) plate4 = v_b;
    always @* if (t5_a) plate5 = v_a; else if (t5_b) plate5 = v_b; else if (t5_gnd) plate5 = 0.0;

    // charges sampled at the end of phi1
    real sampled1, sampled2, sampled3, sampled4, sampled5;
    always @(negedge phi1) begin
        sampled1 = plate1;
        sampled2 = plate2;
        sampled3 = plate3;
        sampled4 = plate4;
        sampled5 = plate5;
    end

    // integrators
    // int1 takes the plates' change from phi1 to phi2 and its own offset referred to the input
    // capacitor; int2 takes int1's new output in the same slot with a gain of -0.25.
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

    always @(negedge phi2) begin
        int1_i += (56 * UNIT_F * (sampled1 - plate1 + int1_offset_i)
                   + 10 * UNIT_F * (sampled2 - plate2) + UNIT_F * (sampled3 - plate3)) / CINT1_F;
        int2_i -= INT2_GAIN * (int1_i - VMID);
        int1_t += (10 * T_UNIT_F * (sampled4 - plate4 + int1_offset_t) + T_UNIT_F * (sampled5 - plate5)) / CINT1_T_F;
        int2_t -= INT2_GAIN * (int1_t - VMID);
    end

    // adder samples int2 in slot 1
    always @(negedge sum_v2) begin
        held_i = int2_i;
        held_t = int2_t;
    end

    // comparators strobe at the start of slot 3
    always @(posedge cmp_clk) begin
        cmp_i = 2.0 * (int1_i - VMID) - (held_i - VMID) > 0.0;
        cmp_t = 2.0 * (int1_t - VMID) - (held_t - VMID) > 0.0;
    end

endmodule
