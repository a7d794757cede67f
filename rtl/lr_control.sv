// lector-rail conversion control

`timescale 1ns/1ps

module lr_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        length,
    input  logic        cmp_i,
    input  logic        cmp_t,
    output logic        phi1,
    output logic        phi2,
    output logic        az,
    output logic        int_reset,
    output logic        sum_reset,
    output logic        sum_v2,
    output logic        cmp_clk,
    output logic        sel_p,
    output logic        sel_n,
    output logic        sel_da,
    output logic        sel_db,
    output logic        sel_ea,
    output logic        sel_eb,
    output logic        sel_gnd,
    output logic        t4_a,
    output logic        t4_b,
    output logic        t5_a,
    output logic        t5_b,
    output logic        t5_gnd,
    output logic [8:0]  dem_to_a,
    output logic        dem_swap,
    output logic        bs_i,
    output logic        bs_t,
    output logic        chop,
    output logic signed [23:0] mu_i,
    output logic [23:0] mu_t,
    output logic        valid
);

    // reset synchroniser
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire run = reset_sync[1];

    // slots from both edges
    // A two-bit Gray count, one bit on each clock edge, so that every slot decode sees exactly one
    // input change at each edge and cannot glitch. Both bits wait in slot 2 until the synchronised release,
    // which comes on a rising edge, so the next edge is a falling one and the slots run forward. Counting
    // from the raw release ran them backwards when reset was released while the clock was high.
    logic rise_bit, fall_bit;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)   rise_bit <= 1'b0;
        else if (run) rise_bit <= ~rise_bit;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)   fall_bit <= 1'b1;
        else if (run) fall_bit <= ~fall_bit;

    wire slot0 = run & ~fall_bit &  rise_bit;
    wire slot1 = run &  fall_bit &  rise_bit;
    wire slot2 = run &  fall_bit & ~rise_bit;
    wire slot3 = run & ~fall_bit & ~rise_bit;

    // cycle and half counters
    logic [9:0]  cycle;
    logic        half;
    logic [10:0] weight;
    wire  [9:0]  last_cycle = length ? 10'd1023 : 10'd127;
    logic        begun;
    wire         cycle_end = slot3 & begun;

    // first cycle after reset
    // The logic leaves reset in slot 2, so cycles count only once a whole slot 0 has passed.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)     begun <= 1'b0;
        else if (slot0) begun <= 1'b1;

    // applied decisions
    // A decision taken at the end of slot 3 steers the next cycle's packets; in the chopped half the
    // comparator's sense is inverted before it is applied, so the bitstreams keep their meaning.
    logic bit_i, bit_t;

    // DEM pointer, swap bit fastest
    logic [4:0] dem_state;

    // ramp-weighted sums
    logic signed [23:0] sum_i;
    logic        [23:0] sum_t;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= '0;
            half   <= 1'b0;
            bit_i  <= 1'b0;
            bit_t  <= 1'b0;
            sum_i  <= '0;
            sum_t  <= '0;
            mu_i   <= '0;
            mu_t   <= '0;
            valid  <= 1'b0;
        end else if (cycle_end) begin
            bit_i <= cmp_i ^ half;
            bit_t <= cmp_t ^ half;

            // weigh the decision applied in this cycle
            if (cycle == last_cycle && half) begin
                mu_i  <= sum_i + (bit_i ? $signed({13'd0, weight}) : -$signed({13'd0, weight}));
                mu_t  <= sum_t + (bit_t ? {13'd0, weight} : 24'd0);
                valid <= 1'b1;
                sum_i <= '0;
                sum_t <= '0;
            end else begin
                sum_i <= sum_i + (bit_i ? $signed({13'd0, weight}) : -$signed({13'd0, weight}));
                sum_t <= sum_t + (bit_t ? {13'd0, weight} : 24'd0);
                valid <= 1'b0;
            end

            // step the cycle, then the half
            if (cycle == last_cycle) begin
                cycle <= '0;
                half  <= ~half;
            end else begin
                cycle <= cycle + 10'd1;
            end
        end else begin
            valid <= 1'b0;
        end
    end

    // cycle n of a half of M cycles weighs M - n
    assign weight = {1'b0, last_cycle} + 11'd1 - {1'b0, cycle};

    // step DEM after a cycle that integrated dV_BE
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            dem_state <= '0;
        else if (slot2 && !bit_t)
            dem_state <= (dem_state == 5'd17) ? 5'd0 : dem_state + 5'd1;

    // unit select
    // The single unit feeds diode A, and the other eight feed diode B, unless the roles are swapped.
    wire [3:0] dem_index = dem_state[4:1];
    logic [8:0] single;
    always_comb begin
        single = '0;
        single[dem_index] = 1'b1;
    end
    assign dem_swap = dem_state[0];
    assign dem_to_a = dem_swap ? ~single : single;

    // shared phases
    // The integrators stay in auto-zero and reset while the logic is held, and phi2 waits for the first
    // slot 0, because a phi2 in a partial first cycle would integrate onto the unreset int1.
    assign phi1      = slot0 | ~run;
    assign phi2      = slot2 & begun;
    // Each amplifier auto-zeroes in slots 3 and 0, so int1's output switch is open from the end of phi2 to
    // the end of phi1, while the next cycle's plates move and the floating bottom plates drift
    // (design review R37). Slots 3 and 0 are those with fall_bit clear, so az is one flop and cannot glitch.
    assign az        = ~fall_bit | ~run;
    assign int_reset = (slot0 & (cycle == 10'd0)) | ~run;
    assign sum_reset = slot0 | slot1;
    assign sum_v2    = slot1;
    assign cmp_clk   = slot3;

    // diode roles
    // The reference switches sample the diodes directly, so the swap is folded into their selects. The single
    // unit feeds diode A, which is then the low diode. The selects take the role from a register that follows
    // the swap at the rising edge that begins slot 0, where phi1 and the applied bits change too. Decoded from
    // dem_swap itself, which steps on the edge that ends phi2, a select could pulse before phi2 had fallen.
    logic low_is_a;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)      low_is_a <= 1'b1;
        else if (slot3)  low_is_a <= ~dem_swap;

    // current modulator packets
    // pos_ref set means the reference packet lowers int1 by C_S2 dV_BE + C_S3 V_BE.
    wire pos_ref  = bit_i ^ half;
    wire c2_low   = (phi1 &  pos_ref) | (phi2 & ~pos_ref);
    wire c2_high  = (phi2 &  pos_ref) | (phi1 & ~pos_ref);
    assign sel_p   = (phi1 & ~half) | (phi2 &  half);
    assign sel_n   = (phi2 & ~half) | (phi1 &  half);
    assign sel_da  = low_is_a ? c2_low : c2_high;
    assign sel_db  = low_is_a ? c2_high : c2_low;
    assign sel_ea  = c2_high & low_is_a;
    assign sel_eb  = c2_high & ~low_is_a;
    assign sel_gnd = c2_low;

    // temperature modulator packets
    // bit_t clear integrates dV_BE on C_S4 and leaves C_S5 at ground; bit_t set integrates
    // -V_BE on C_S5 and parks C_S4 on the low diode. Both packets change sign in the chopped half.
    wire any_phase = phi1 | phi2;
    wire first_hi  = (phi1 & ~half) | (phi2 &  half);
    wire second_hi = (phi2 & ~half) | (phi1 &  half);
    wire c4_high   = ~bit_t & first_hi;
    wire c4_low    = ( bit_t & any_phase) | (~bit_t & second_hi);
    wire c5_low    =   bit_t & second_hi;
    assign t4_a   = low_is_a ? c4_low : c4_high;
    assign t4_b   = low_is_a ? c4_high : c4_low;
    assign t5_a   = c5_low & low_is_a;
    assign t5_b   = c5_low & ~low_is_a;
    assign t5_gnd = (~bit_t & any_phase) | (bit_t & first_hi);

    assign bs_i = bit_i;
    assign bs_t = bit_t;
    assign chop = half;

endmodule
