`timescale 1ns / 1ps

module inucap_logic (
    input  logic       mclk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic       cmp_out,
    output logic [7:0] dac_p,
    output logic [7:0] dac_n,
    output logic       chop,
    output logic       och_a,
    output logic       och_b,
    output logic       sum_reset,
    output logic       va_reset,
    output logic       cal_en,
    output logic       ramp_en,
    output logic       int_reset,
    output logic       int_preset,
    output logic [3:0] bank,
    output logic       cmp_clk,
    output logic       cal_done
);

    localparam int FRAME = 65;
    localparam int LAST_COUNT = FRAME - 1;

    // frames after reset release
    localparam int SUM_RELEASE = 1;
    localparam int VA_RELEASE = 2;
    localparam int CAL_START = 2;
    localparam int CAL_STEPS = 4;
    localparam int CAL_END = CAL_START + 2 * CAL_STEPS;

    // the comparator decides in count 5 of the frame after a ramp, once vint has settled with the input open
    localparam int DECIDE = 5;

    // the preset ends 20 mclk before the ramp, because the amplifier needs about 400 ns to follow the plates
    localparam int PRESET_END = 45;

    logic [1:0] rst_sync;
    logic       reset_n;
    logic [6:0] count;
    logic [3:0] frame;
    logic [3:0] trial;
    logic [3:0] result;
    logic       normal;

    // reset synchroniser, asserted at once and released on mclk
    always_ff @(posedge mclk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else rst_sync <= {rst_sync[0], 1'b1};

    assign reset_n = rst_sync[1];

    // frame counter
    always_ff @(posedge mclk or negedge reset_n)
        if (!reset_n) begin
            count <= 7'd0;
            frame <= 4'd0;
        end else if (count == 7'(LAST_COUNT)) begin
            count <= 7'd0;
            if (frame != 4'(CAL_END + 1)) frame <= frame + 4'd1;
        end else begin
            count <= count + 7'd1;
        end

    wire frame_start = count == 7'(LAST_COUNT);
    wire calibrating = frame >= 4'(CAL_START) && frame <= 4'(CAL_END);
    wire ramp_frame = calibrating && frame[0];
    wire decide_frame = calibrating && frame != 4'(CAL_START) && !frame[0];
    wire ramp_next = calibrating && !frame[0] && frame != 4'(CAL_END);

    // chopper and DAC, switched together at count 0
    // both halves show 128 units until V_A is released, because the loop reset stores on C_F whatever
    // difference the DAC shows, and complementary halves always differ by one unit
    wire dac_live = frame >= 4'(VA_RELEASE);

    always_ff @(posedge mclk or negedge reset_n)
        if (!reset_n) begin
            chop  <= 1'b0;
            dac_p <= 8'h80;
            dac_n <= 8'h80;
        end else if (frame_start) begin
            chop  <= ~chop;
            dac_p <= !dac_live ? 8'h80 : chop ? code : ~code;
            dac_n <= !dac_live ? 8'h80 : chop ? ~code : code;
        end

    // output chopper with the blank at count 0
    always_ff @(posedge mclk or negedge reset_n)
        if (!reset_n) begin
            och_a <= 1'b0;
            och_b <= 1'b0;
        end else if (frame_start || !normal) begin
            och_a <= 1'b0;
            och_b <= 1'b0;
        end else if (count == 7'd0) begin
            och_a <= ~chop;
            och_b <= chop;
        end

    // amplifier resets, the summing nodes one frame before the loop across C_F
    always_ff @(posedge mclk or negedge reset_n)
        if (!reset_n) begin
            sum_reset <= 1'b1;
            va_reset  <= 1'b1;
        end else if (frame_start) begin
            if (frame + 4'd1 >= 4'(SUM_RELEASE)) sum_reset <= 1'b0;
            if (frame + 4'd1 >= 4'(VA_RELEASE)) va_reset <= 1'b0;
        end

    // calibration divider and ramp
    always_ff @(posedge mclk or negedge reset_n)
        if (!reset_n) begin
            cal_en  <= 1'b1;
            ramp_en <= 1'b0;
        end else begin
            if (frame_start && frame == 4'(CAL_END)) cal_en <= 1'b0;
            if (frame_start) ramp_en <= 1'b0;
            else if (count == 7'd0) ramp_en <= ramp_frame;
        end

    // comparator clock, high for one mclk from the falling edge inside count DECIDE
    always_ff @(negedge mclk or negedge reset_n)
        if (!reset_n) cmp_clk <= 1'b0;
        else cmp_clk <= count == 7'(DECIDE) && decide_frame;

    // successive approximation of the bank, rounding because the threshold sits half a step beyond the target
    always_ff @(posedge mclk or negedge reset_n)
        if (!reset_n) begin
            trial      <= 4'b1000;
            result     <= 4'b0000;
            bank       <= 4'b0000;
            int_reset  <= 1'b1;
            int_preset <= 1'b0;
            cal_done   <= 1'b0;
            normal     <= 1'b0;
        end else begin
            if (count == 7'(PRESET_END - 1) && ramp_next) int_reset <= 1'b0;
            if (count == 7'(DECIDE + 1) && decide_frame) int_reset <= 1'b1;
            if (frame_start && frame == 4'(CAL_END)) begin
                int_reset <= 1'b0;
                normal    <= 1'b1;
            end

            // preset of the plates to the threshold, released one mclk after the reset
            // the last reset clears the plates, so that normal operation starts from zero
            if (count == 7'd1 && frame == 4'(CAL_START)) int_preset <= 1'b1;
            if (count == 7'(DECIDE + 1) && decide_frame && frame != 4'(CAL_END)) int_preset <= 1'b1;
            if (count == 7'(PRESET_END) && ramp_next) int_preset <= 1'b0;

            // the decision is read after the comparator clock has fallen, and the reset and bank follow it
            if (count == 7'd1 && frame == 4'(CAL_START)) bank <= trial;
            if (count == 7'(DECIDE + 1) && decide_frame) begin
                result <= cmp_out ? result | trial : result;
                trial  <= trial >> 1;
            end
            if (count == 7'(DECIDE + 2) && decide_frame) begin
                bank <= result | trial;
                if (trial == 4'd0) cal_done <= 1'b1;
            end
        end

endmodule
