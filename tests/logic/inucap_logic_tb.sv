`timescale 1ns / 1ps

module inucap_logic_tb;

    localparam real MCLK_PERIOD = 1000.0 / 49.92;

    logic       mclk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] code = 8'd128;
    logic       cmp_out = 1'b0;
    logic [7:0] dac_p, dac_n;
    logic       chop, och_a, och_b, sum_reset, va_reset, cal_en, ramp_en, int_reset, int_preset, cmp_clk, cal_done;
    logic [3:0] bank;

    inucap_logic dut (.*);

    always #(MCLK_PERIOD / 2) mclk = ~mclk;

    int failures = 0;
    int target;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // comparator stand-in: the threshold lies half a step above the target code, so codes up to it read short
    logic ramp_seen;
    always @(posedge ramp_en) ramp_seen = 1'b1;
    always @(posedge cmp_clk) begin
        if (!ramp_seen) fail("comparator clocked with no ramp before it");
        if (ramp_en) fail("comparator clocked while the ramp runs");
        if (int_reset) fail("comparator clocked while the integrator is reset");
        if (int_preset) fail("comparator clocked while the integrator is preset");
        ramp_seen = 1'b0;
        #2 cmp_out = bank <= target;
    end

    // nothing may move the integrator from the ramp's end until the decision is read
    logic deciding;
    always @(posedge cmp_clk) deciding = 1'b1;
    always @(negedge cmp_clk) deciding = 1'b0;
    always @(bank) if (deciding) fail("bank changed before the decision");
    always @(posedge int_reset) if (deciding) fail("integrator reset before the decision");
    always @(posedge int_preset) if (deciding) fail("integrator preset before the decision");

    // every ramp starts from a full preset, which ends after the reset has opened and before the ramp runs
    realtime preset_start, preset_end, reset_end;
    logic preset_active, preset_seen;
    always @(posedge int_preset) begin
        preset_start = $realtime;
        preset_active = 1'b1;
        preset_seen = 1'b1;
    end
    always @(negedge int_reset) reset_end = $realtime;
    always @(negedge int_preset) if (preset_active) begin
        preset_active = 1'b0;
        if (int_reset || $realtime - reset_end < MCLK_PERIOD / 2) fail("preset released before the integrator reset, which clears the plates");
        if ($realtime - preset_start < 35 * MCLK_PERIOD) fail($sformatf("preset lasted only %0.0f ns", $realtime - preset_start));
        preset_end = $realtime;
    end
    always @(posedge ramp_en) begin
        if (!preset_seen) fail("ramp without a preset before it");
        if ($realtime - preset_end < 15 * MCLK_PERIOD) fail($sformatf("ramp %0.0f ns after the preset, before the amplifier settles", $realtime - preset_end));
        preset_seen = 1'b0;
    end
    always @(negedge int_reset) if (cal_done && int_preset) fail("normal operation starts from the preset");

    // vint settles for 90 ns with the input open before the comparator clock
    realtime ramp_end;
    always @(negedge ramp_en) ramp_end = $realtime;
    always @(posedge cmp_clk)
        if ($realtime - ramp_end < 90.0) fail("comparator clock less than 90 ns after the ramp");

    // output chopper and the complementary DAC halves once the code is live
    logic dac_live = 1'b0;
    always @(posedge mclk) begin
        #1;
        if (och_a && och_b) fail("both output chopper phases closed");
        if ((och_a || och_b) && !cal_done) fail("output chopper closed during calibration");
        if ((och_a || och_b) && (ramp_en || int_reset || int_preset)) fail("output chopper closed with a calibration switch");
        if (ramp_en && int_preset) fail("preset held while the ramp runs");
        if (dac_live && dac_n !== ~dac_p) fail("dac_n is not the complement of dac_p");
    end

    // frame timing: chop, dac and blank move together; 128 units on both halves until V_A is released
    logic [7:0] expected_code;
    logic expected_live;
    logic va_released = 1'b0;
    always @(negedge va_reset) va_released = 1'b1;
    always @(posedge sum_reset) begin
        va_released = 1'b0;
        dac_live = 1'b0;
    end
    always @(posedge mclk) begin
        expected_code <= code;
        expected_live <= va_released;
    end
    always @(posedge mclk) begin
        #1;
        if (!va_released && (dac_p !== 8'h80 || dac_n !== 8'h80))
            fail($sformatf("dac halves %h and %h before V_A is released", dac_p, dac_n));
    end
    int edges_since_chop;
    logic chop_last;
    logic chop_seen;
    always @(posedge mclk) begin
        #1;
        if (chop !== chop_last) begin
            if (chop_seen && edges_since_chop != 65) fail($sformatf("chop toggled after %0d mclk periods", edges_since_chop));
            if (och_a || och_b) fail("integrator input closed in the blanking period");
            if (expected_live && dac_p !== (chop ? ~expected_code : expected_code)) fail("dac bits not loaded with the chop edge");
            if (!expected_live && {dac_p, dac_n} !== 16'h8080) fail("dac left its reset state before V_A was released");
            dac_live = expected_live;
            edges_since_chop = 0;
        end
        edges_since_chop++;
        chop_seen = chop_seen || chop !== chop_last;
        chop_last = chop;
    end

    task automatic calibrate(input int wanted);
        realtime start;
        target = wanted;
        rst_n = 1'b0;
        chop_seen = 1'b0;
        repeat (3) @(posedge mclk);
        #3;
        if (!sum_reset || !va_reset) fail("amplifier resets not asserted in reset");
        if ({och_a, och_b, ramp_en, int_preset, cmp_clk, cal_done} !== 6'b0) fail("control outputs not idle in reset");
        if ($isunknown({dac_p, dac_n, chop, och_a, och_b, sum_reset, va_reset, cal_en, ramp_en, int_reset, int_preset, bank, cmp_clk, cal_done}))
            fail($sformatf("unknown output in reset: %b %b %b %b", dac_p, bank, {chop, och_a, och_b, sum_reset, va_reset}, {cal_en, ramp_en, int_reset, int_preset, cmp_clk, cal_done}));
        rst_n = 1'b1;
        start = $realtime;
        edges_since_chop = 0;
        wait (cal_done);
        if ($realtime - start > 20000.0) fail($sformatf("calibration took %0.1f us", ($realtime - start) / 1000.0));
        if (bank != wanted) fail($sformatf("bank %0d for target %0d", bank, wanted));
        if (sum_reset || va_reset) fail("amplifier resets still asserted after calibration");
        repeat (2 * 65) @(posedge mclk);
        if (!och_a && !och_b) fail("output chopper idle after calibration");
        if (cal_en || ramp_en || int_reset || int_preset) fail("calibration switches left on");
    endtask

    // the loop across C_F is released a frame after the summing nodes
    realtime sum_release;
    always @(negedge sum_reset) sum_release = $realtime;
    always @(negedge va_reset)
        if (sum_reset || $realtime - sum_release < 64.5 * MCLK_PERIOD)
            fail("loop reset released less than a frame after the summing nodes");

    initial begin
        chop_last = 1'b0;
        edges_since_chop = 0;
        ramp_seen = 1'b0;
        deciding = 1'b0;
        ramp_end = 0;
        preset_seen = 1'b0;
        preset_active = 1'b0;
        preset_start = 0;
        preset_end = 0;
        reset_end = 0;
        for (int wanted = 0; wanted < 16; wanted++) begin
            code = 8'(37 * wanted + 11);
            calibrate(wanted);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
