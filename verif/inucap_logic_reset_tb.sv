`timescale 1ns / 1ps

module inucap_logic_reset_tb;

    localparam real MCLK_PERIOD = 1000.0 / 49.92;
    localparam int FRAME = 65;

    logic       mclk = 1'b0;
    logic       rst_n;
    logic [7:0] code = 8'd128;
    logic       cmp_out;
    logic [7:0] dac_p, dac_n;
    logic       chop, och_a, och_b, sum_reset, va_reset, cal_en, ramp_en, int_reset, int_preset, cmp_clk, cal_done;
    logic [3:0] bank;

    inucap_logic dut (.*);

    // outputs in port order
    localparam int OUTPUTS = 14;
    logic [OUTPUTS-1:0] seen = '0;
    int checks = 0;

    function automatic string name(input int index);
        case (index)
            0: return "dac_p";
            1: return "dac_n";
            2: return "chop";
            3: return "och_a";
            4: return "och_b";
            5: return "sum_reset";
            6: return "va_reset";
            7: return "cal_en";
            8: return "ramp_en";
            9: return "int_reset";
            10: return "int_preset";
            11: return "bank";
            12: return "cmp_clk";
            default: return "cal_done";
        endcase
    endfunction

    function automatic logic [OUTPUTS-1:0] unknown();
        return {$isunknown(cal_done), $isunknown(cmp_clk), $isunknown(bank), $isunknown(int_preset),
            $isunknown(int_reset), $isunknown(ramp_en), $isunknown(cal_en), $isunknown(va_reset),
            $isunknown(sum_reset), $isunknown(och_b), $isunknown(och_a), $isunknown(chop), $isunknown(dac_n),
            $isunknown(dac_p)};
    endfunction

    task automatic check(input string phase);
        logic [OUTPUTS-1:0] now = unknown();
        checks++;
        for (int index = 0; index < OUTPUTS; index++)
            if (now[index] && !seen[index]) begin
                seen[index] = 1'b1;
                $display("unknown %s at %0.1f ns, %s", name(index), $realtime, phase);
            end
    endtask

    // comparator latch: unknown from power-up until its first clock, then a fixed pattern
    int decisions = 0;
    initial cmp_out = 1'bx;
    always @(posedge cmp_clk) begin
        #1 cmp_out = 1'(32'h5a >> (decisions % 8));
        decisions++;
    end

    // modulator code, a fixed sequence loaded into the DAC once V_A is released
    always @(posedge mclk) code <= 8'(code * 5 + 3);

    logic running = 1'b0;
    always #(MCLK_PERIOD / 2) if (running) mclk = ~mclk;

    // every output is checked shortly after each clock edge
    logic checking = 1'b0;
    string phase;
    always @(mclk) if (checking) #2 check(phase);

    initial begin
        // power-up: reset and inputs unknown, clock stopped
        rst_n = 1'bx;
        #10;

        // reset asserted without a clock
        rst_n = 1'b0;
        #5;
        phase = "in reset before the first clock";
        check(phase);

        // reset held over three frames with the clock running
        checking = 1'b1;
        phase = "in reset with the clock running";
        running = 1'b1;
        repeat (3 * FRAME) @(posedge mclk);

        // released away from the clock edge, then through calibration into normal operation
        #(MCLK_PERIOD / 4);
        rst_n = 1'b1;
        phase = "after reset";
        wait (cal_done === 1'b1);
        repeat (4 * FRAME) @(posedge mclk);

        // asserted again in the middle of a frame, then released
        #(MCLK_PERIOD / 3);
        rst_n = 1'b0;
        phase = "in a second reset";
        #3 check(phase);
        repeat (FRAME) @(posedge mclk);
        #(MCLK_PERIOD / 4);
        rst_n = 1'b1;
        phase = "after the second reset";
        repeat (20 * FRAME) @(posedge mclk);

        checking = 1'b0;
        if (decisions != 4 * 2) $display("error: %0d comparator decisions instead of 8", decisions);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(seen));
        $finish;
    end

endmodule
