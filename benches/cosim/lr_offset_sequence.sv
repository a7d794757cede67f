// lector-rail offset and leakage bench sequence

`timescale 1ns/1ps

module lr_offset_sequence #(
    parameter int  STATE_CYCLES = 64,
    parameter int  LEAD_CYCLES = 8,
    parameter int  PRE_CYCLES = 64,
    parameter bit  LOOP = 1'b0,
    parameter real RATIO = 0.0
) (
    input  wire [1:0]  in_bits,
    output wire [11:0] out_bits
);

    wire clk   = in_bits[1];
    wire rst_n = in_bits[0];

    // reset synchroniser
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire run = reset_sync[1];

    // slots from both edges, the Gray count of lr_control, waiting in slot 2 until release
    logic rise_bit, fall_bit;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)   rise_bit <= 1'b0;
        else if (run) rise_bit <= ~rise_bit;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)   fall_bit <= 1'b1;
        else if (run) fall_bit <= ~fall_bit;

    wire slot0 = run & ~fall_bit &  rise_bit;
    wire slot2 = run &  fall_bit & ~rise_bit;
    wire slot3 = run & ~fall_bit & ~rise_bit;

    // count cycles once a whole slot 0 has passed, as lr_control does
    logic begun;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)     begun <= 1'b0;
        else if (slot0) begun <= 1'b1;
    wire cycle_end = slot3 & begun;

    // stages: lead-in and a state ahead in the second chop state, then the first and the second chop state
    // The lead-in keeps the power-up transient out of the chop states. The state ahead, skipped when
    // PRE_CYCLES is 0, gives the first measured state the same history as the second: each reset then pulls
    // C_int1's plate from a like excursion, and the kick that the shared levels take from it is alike in both.
    localparam logic [2:0] LEAD = 3'd0, AHEAD = 3'd1, FIRST = 3'd2, SECOND = 3'd3, DONE = 3'd4;
    logic [2:0] stage;
    logic [9:0] cycle;
    logic       started;
    wire [9:0]  last_cycle = (stage == LEAD) ? LEAD_CYCLES - 1 : (stage == AHEAD) ? PRE_CYCLES - 1 : STATE_CYCLES - 1;
    wire [2:0]  next_stage = (stage == LEAD && PRE_CYCLES == 0) ? FIRST : stage + 3'd1;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            started <= 1'b0;
            stage   <= LEAD;
            cycle   <= '0;
        end else if (cycle_end && !started) begin
            started <= 1'b1;
        end else if (cycle_end && stage != DONE) begin
            if (cycle == last_cycle) begin
                cycle <= '0;
                stage <= next_stage;
            end else begin
                cycle <= cycle + 10'd1;
            end
        end
    wire half = (stage != FIRST);
    wire done = (stage == DONE);

    // decisions of an ideal second-order loop at RATIO
    // The structure of lector_rail.modulator: int1 takes u - d, int2 takes int1's new value, the adder weighs
    // int1 twice against int2's value of the cycle before, and each chop state starts from reset. The loop
    // is logical, so the chop state leaves it alone, as it leaves the bitstream.
    real  loop1, loop2, loop2_before;
    logic loop_bit;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            loop1 = 0.0;
            loop2 = 0.0;
            loop_bit <= 1'b1;
        end else if (cycle_end && started && !done) begin
            if (cycle == '0) begin
                loop1 = 0.0;
                loop2 = 0.0;
            end
            loop1 = loop1 + 0.25 * (RATIO - (loop_bit ? 1.0 : -1.0));
            loop2_before = loop2;
            loop2 = loop2 + 0.25 * loop1;
            loop_bit <= (2.0 * loop1 + loop2_before > 0.0);
        end

    // logical decision of each cycle
    // Without LOOP the lead-in takes the pattern + - - +, which returns int1 to its start every four cycles
    // and gives the offset bench the steps for its gain fit, and the chop states take no reference packet.
    wire decision = LOOP ? loop_bit : ~(cycle[1] ^ cycle[0]);
    wire packets  = LOOP | (stage == LEAD);

    // phases
    // The integrators stay in auto-zero and reset while the sequence is held, as in lr_control.
    wire phi1      = (slot0 & started & ~done) | ~run;
    wire phi2      = slot2 & started & ~done;
    // the amplifier's auto-zero window of lr_control: slots 3 and 0
    wire az        = ((slot3 | slot0) & started & ~done) | ~run;
    wire int_reset = (phi1 & (cycle == '0)) | ~run;

    // current modulator packets, one DEM state with diode A low, decoded as in lr_control
    // Without a packet C_S2 samples the low diode and C_S3 vss in both phases.
    wire pos_ref = decision ^ half;
    wire c2_low  = packets ? (phi1 &  pos_ref) | (phi2 & ~pos_ref) : phi1 | phi2;
    wire c2_high = packets ? (phi2 &  pos_ref) | (phi1 & ~pos_ref) : 1'b0;
    wire sel_p   = (phi1 & ~half) | (phi2 &  half);
    wire sel_n   = (phi2 & ~half) | (phi1 &  half);

    // report each stage
    always @(posedge int_reset)
        if (run) $display("stage %0d (chop %0d) starts at %0d ns", stage, half, $time);

    // d_cosim lists vector bits from the most significant down
    assign out_bits = {phi1, phi2, az, int_reset, sel_p, sel_n, c2_low, c2_high, c2_high, c2_low, decision, half};

endmodule
