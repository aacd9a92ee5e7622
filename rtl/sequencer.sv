// Slot sequencer
`timescale 1ns / 1ps
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        range_hi,
    input  logic        alarm_in,
    output logic [11:0] sel_in,
    output logic [11:0] sel_cal,
    output logic        pre,
    output logic        fast,
    output logic        alarm
);

    localparam int LEGS = 12;

    logic       reset_n;
    logic [1:0] reset_sync;
    logic       running;
    logic [3:0] slot;
    logic [3:0] slot_next;
    logic [1:0] range_sync;
    logic       range_last;
    logic [3:0] precharge_left;
    logic       precharge_slot;
    logic       precharge_late;
    logic [4:0] fast_left;
    logic       fast_slot;
    logic       fast_late;
    logic       toggle_rise;
    logic       toggle_fall;
    logic [LEGS-1:0] cal_next;
    logic [LEGS-1:0] cal_late;
    logic       first_half;
    logic       alarm_rise;
    logic       alarm_fall;
    logic       alarm_armed;
    logic       range_moving;

    // Power-down holds the reset
    assign reset_n = rst_n & en;

    // Reset release on a rising edge
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign running = reset_sync[1];

    // Slot count, restarting at slot 0 from any count past the last slot
    assign slot_next = slot >= 4'(LEGS - 1) ? 4'd0 : slot + 4'd1;

    // Slot rotation
    // sel_in is decoded afresh from the count at every slot change, so a lost or doubled bit lasts one slot.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            slot        <= 4'd0;
            sel_in      <= LEGS'(1);
            toggle_rise <= 1'b0;
        end else if (running) begin
            slot        <= slot_next;
            sel_in      <= LEGS'(1) << slot_next;
            toggle_rise <= ~toggle_rise;
        end

    // Leg after the input leg
    assign cal_next = {sel_in[LEGS-2:0], sel_in[LEGS-1]};

    // Mid-slot copies on the falling edge
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            cal_late       <= LEGS'(2);
            toggle_fall    <= 1'b0;
            precharge_late <= 1'b1;
            fast_late      <= 1'b1;
        end else begin
            cal_late       <= cal_next;
            toggle_fall    <= toggle_rise;
            precharge_late <= precharge_slot;
            fast_late      <= fast_slot;
        end

    // Precharge rotation after reset or a range change
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            range_sync     <= 2'b00;
            range_last     <= 1'b0;
            precharge_left <= 4'(LEGS);
            precharge_slot <= 1'b1;
            fast_left      <= 5'(2 * LEGS);
            fast_slot      <= 1'b1;
        end else begin
            range_sync <= {range_sync[0], range_hi};
            range_last <= running ? range_sync[1] : range_sync[0];
            // The slot that starts at this edge is the first of the rotation, so one fewer is left.
            if (running && range_sync[1] != range_last) begin
                precharge_left <= 4'(LEGS - 1);
                precharge_slot <= 1'b1;
                fast_left      <= 5'(2 * LEGS - 1);
                fast_slot      <= 1'b1;
            end else if (running) begin
                if (precharge_left != 0) begin
                    precharge_left <= precharge_left - 4'd1;
                    precharge_slot <= precharge_left != 4'd1;
                end
                if (fast_left != 0) begin
                    fast_left <= fast_left - 5'd1;
                    fast_slot <= fast_left != 5'd1;
                end
            end
        end

    // Outputs
    // Each OR and the XOR below sees one input change at a time, so the lines do not glitch.
    assign first_half = toggle_rise ^ toggle_fall;
    assign sel_cal    = cal_next | cal_late;
    assign pre        = ~running | (first_half & (precharge_slot | precharge_late));

    // Fast calibration through the precharge rotation and the one after it
    // The mode ends at a falling edge, away from every hold-switch edge.
    assign fast       = ~running | fast_slot | fast_late;

    // Alarm samples at both edges
    // Two edges apart is 2 us, far beyond any settling of a metastable sample, so no synchroniser is added.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) alarm_rise <= 1'b0;
        else          alarm_rise <= alarm_in;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) alarm_fall <= 1'b0;
        else          alarm_fall <= alarm_in;

    // Arm from the first rising edge after the fast rotations
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) alarm_armed <= 1'b0;
        else          alarm_armed <= ~fast;

    // Mask from the moment RANGE moves until the slot logic has taken it
    assign range_moving = (range_hi != range_last) | (range_sync[0] != range_last) | (range_sync[1] != range_last);

    // Alarm after two high samples in a row
    assign alarm = alarm_rise & alarm_fall & alarm_armed & ~fast & ~range_moving;

endmodule
