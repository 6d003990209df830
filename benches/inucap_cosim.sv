`timescale 1ns / 1ps

// the logic as the whole and tone testbenches run it in d_cosim, with the clock and code source of the testbench
module inucap_cosim (
    input  logic        rst_n,
    input  logic        cmp_out,
    output logic [7:0]  dac_p,
    output logic [7:0]  dac_n,
    output logic        chop,
    output logic        och_a,
    output logic        och_b,
    output logic        sum_reset,
    output logic        va_reset,
    output logic        cal_en,
    output logic        ramp_en,
    output logic        int_reset,
    output logic        int_preset,
    output logic [3:0]  bank,
    output logic        cmp_clk,
    output logic        cal_done
);

    // mclk runs here, not in the analog deck, so that ngspice need not stop at each of its edges
    localparam realtime MCLK_HALF = 1000.0 / 49.92 / 2;
    logic       mclk = 1'b0;
    always #(MCLK_HALF) mclk = ~mclk;

    // the build compiles one image per code table, with CODES naming the table that benches/codes.py wrote
    logic [7:0] codes [0:4095];
    logic [7:0] code;
    int         index;

    initial begin
        `include `CODES
        if ($isunknown(codes[0])) $fatal(1, "the code table %s is empty", `CODES);
        index = 0;
        code = codes[0];
    end

    inucap_logic logic_core (.*);

    // one code a frame, presented half an mclk after the frame's first edge; the count also rests at 0 in reset
    always @(negedge mclk)
        if (!logic_core.reset_n) begin
            index <= 0;
            code <= codes[0];
        end else if (logic_core.count == 7'd0) begin
            index <= index + 1;
            code <= codes[index + 1];
        end

endmodule
