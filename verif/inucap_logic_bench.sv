`timescale 1ns / 1ps

module inucap_logic_bench;

    localparam real MCLK_PERIOD = 1000.0 / 49.92;
    localparam int FRAME = 65;
    localparam int RAMP_MCLK = 64;
    localparam real CAL_LIMIT = 20000.0;

    // R x C from 0.6 to 1.6 of typical, wider than the kit's spread, so that both ends of the bank are reached
    localparam int CASES = 48;
    localparam real SCALE_LOW = 0.6;
    localparam real SCALE_HIGH = 1.6;

    logic       mclk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] code = 8'd128;
    real        speaker = 0.0;

    always #(MCLK_PERIOD / 2) mclk = ~mclk;

    // a new code every mclk, away from the edge that loads it
    always @(negedge mclk) code <= 8'(code * 5 + 3);

    int failures = 0;

    task automatic fail(input int index, input string what);
        failures++;
        if (failures <= 40) $display("FAIL at %0.1f ns, case %0d: %s", $realtime, index, what);
    endtask

    function automatic real scale_of(input int index);
        return SCALE_LOW * (SCALE_HIGH / SCALE_LOW) ** (real'(index) / real'(CASES - 1));
    endfunction

    int restarts = 0;
    int calibrations [CASES];
    int codes_seen [16];

    genvar index;
    generate
        for (index = 0; index < CASES; index++) begin : sweep
            real        vint;
            logic       cal_done;
            logic [3:0] bank;

            inucap_model #(.TAU_SCALE(scale_of(index))) dut (.mclk, .rst_n, .code, .speaker, .vint, .cal_done, .bank);

            // expected search from the model's own time constants, where a trial code stays if the ramp of
            // 64 mclk crosses zero, that is if its time constant is shorter than 64 mclk over the threshold ratio
            real tau_threshold, margin;
            logic [3:0] expected;
            logic [3:0] trials [4];
            logic judged;

            function automatic real tau_of(input int bank_code);
                return dut.TAU_SCALE * (dut.TAU_FIXED + dut.TAU_STEP * real'(bank_code));
            endfunction

            initial begin
                logic [3:0] trial;
                #0;
                tau_threshold = real'(RAMP_MCLK) * dut.MCLK_PERIOD / dut.THRESHOLD_RATIO;
                margin = 1.0;
                for (int step = 0; step < 16; step++)
                    if ($abs(tau_of(step) / tau_threshold - 1.0) < margin) margin = $abs(tau_of(step) / tau_threshold - 1.0);
                expected = 4'd0;
                for (int bit_index = 3; bit_index >= 0; bit_index--) begin
                    trial = expected | 4'(1 << bit_index);
                    trials[3 - bit_index] = trial;
                    if (tau_of(trial) < tau_threshold) expected = trial;
                end

                // a time constant within 0.2 % of the threshold lets the model's leakage decide
                judged = margin > 0.002;
                if (judged) codes_seen[expected]++;
            end

            // core signals
            wire [7:0] dac_p = dut.logic_core.dac_p;
            wire [7:0] dac_n = dut.logic_core.dac_n;
            wire chop = dut.logic_core.chop;
            wire och_a = dut.logic_core.och_a;
            wire och_b = dut.logic_core.och_b;
            wire sum_reset = dut.logic_core.sum_reset;
            wire va_reset = dut.logic_core.va_reset;
            wire ramp_en = dut.logic_core.ramp_en;
            wire int_reset = dut.logic_core.int_reset;
            wire int_preset = dut.logic_core.int_preset;
            wire cmp_clk = dut.logic_core.cmp_clk;
            wire cmp_out = dut.logic_core.cmp_out;

            // decision ordering: the ramp ends, the comparator decides, and only then may the integrator or bank move
            int ramps, decisions;
            real ramp_end, vint_at_ramp_end;
            logic [3:0] ramp_bank;
            logic waiting;

            always @(negedge rst_n) begin
                ramps = 0;
                decisions = 0;
                waiting = 1'b0;
            end

            always @(posedge ramp_en) begin
                if (ramps < 4 && judged && bank !== trials[ramps])
                    fail(index, $sformatf("ramp %0d with bank %0d instead of %0d", ramps + 1, bank, trials[ramps]));
                ramp_bank = bank;
                ramps++;
            end

            // the model takes its last ramp step on the edge that ends the ramp
            always @(negedge ramp_en) if (rst_n) begin
                ramp_end = $realtime;
                waiting = 1'b1;
                #1 vint_at_ramp_end = vint;
            end

            always @(bank) if (waiting && rst_n) fail(index, "bank moved between the ramp and the decision");
            always @(posedge int_reset) if (waiting && rst_n) fail(index, "integrator reset before the decision");
            always @(posedge int_preset) if (waiting && rst_n) fail(index, "integrator preset before the decision");

            always @(posedge cmp_clk) begin
                decisions++;
                if (!waiting) fail(index, "comparator clocked without a ramp before it");
                if (ramp_en || int_reset || int_preset) fail(index, "comparator clocked while the ramp, reset or preset acts");
                if ($realtime - ramp_end < MCLK_PERIOD / 2 - 0.5) fail(index, "comparator clocked before the ramp's input opened");
                if ($abs(vint - vint_at_ramp_end) > 1.0e-3)
                    fail(index, $sformatf("vint moved by %0.4f V between the ramp and the decision", vint - vint_at_ramp_end));
                if (bank !== ramp_bank) fail(index, "decision on another bank code than the ramp's");
                waiting = 1'b0;
                #1;
                if (cmp_out !== (vint < 0.0)) fail(index, "comparator output does not follow vint");
            end

            // calibration result and time
            real release_time, cal_time, first_cal_time;
            always @(posedge rst_n) release_time = $realtime;
            initial first_cal_time = -1.0;

            always @(posedge cal_done) begin
                cal_time = $realtime - release_time;
                if (cal_time > CAL_LIMIT) fail(index, $sformatf("calibration took %0.2f us", cal_time / 1000.0));
                if (first_cal_time < 0.0) first_cal_time = cal_time;
                else if ($abs(cal_time - first_cal_time) > 1.0)
                    fail(index, $sformatf("calibration took %0.3f us after a restart, %0.3f us from power-up", cal_time / 1000.0, first_cal_time / 1000.0));
                if (ramps != 4 || decisions != 4) fail(index, $sformatf("%0d ramps and %0d decisions", ramps, decisions));
                if (judged && bank !== expected)
                    fail(index, $sformatf("bank %0d at R x C %0.3f, expected %0d", bank, dut.TAU_SCALE, expected));
                if (bank !== dut.logic_core.bank || cal_done !== dut.logic_core.cal_done) fail(index, "model ports differ from the core's");
                calibrations[index]++;
            end

            // frame edges: code, chop, DAC and blank move at one mclk edge, and the blank lasts one mclk
            logic [7:0] last_dac_p, last_dac_n, loaded_code;
            logic last_chop, last_och_a, last_och_b, held_mid;
            int since_chop, frames_live;

            always @(posedge mclk) begin
                loaded_code = code;
                held_mid = sum_reset || va_reset;
                #1;
                if (!rst_n) begin
                    since_chop = -1;
                    frames_live = 0;
                end else begin
                    if (since_chop >= 0) since_chop++;
                    if (chop !== last_chop) begin
                        if (since_chop > 0 && since_chop != FRAME) fail(index, $sformatf("chop toggled after %0d mclk", since_chop));
                        if (och_a || och_b) fail(index, "integrator input closed at the chop edge");
                        if (!held_mid && frames_live > 0 && dac_p !== (chop ? ~loaded_code : loaded_code))
                            fail(index, "DAC not loaded with the code at the chop edge");
                        if (!held_mid) frames_live++;
                        since_chop = 0;
                    end else begin
                        if (dac_p !== last_dac_p || dac_n !== last_dac_n) fail(index, "DAC moved away from the chop edge");
                        if ({och_a, och_b} !== {last_och_a, last_och_b}) begin
                            if (since_chop != 1) fail(index, "output chopper moved away from the blank's end");
                            else if ({och_a, och_b} !== {~chop, chop}) fail(index, "output chopper opened in the wrong phase");
                        end
                        if (since_chop == 1 && cal_done && !(och_a || och_b)) fail(index, "blank longer than one mclk");
                    end

                    // mid-scale on both halves while V_A is held, and live from the second frame after
                    if (held_mid && (dac_p !== 8'h80 || dac_n !== 8'h80))
                        fail(index, $sformatf("DAC at %h and %h while V_A is held", dac_p, dac_n));
                    if (frames_live >= 2 && dac_n !== ~dac_p) fail(index, "DAC not live after V_A was released");
                    if (och_a && och_b) fail(index, "both output chopper phases closed");
                end
                {last_dac_p, last_dac_n, last_chop, last_och_a, last_och_b} = {dac_p, dac_n, chop, och_a, och_b};
            end

            // state while reset is held
            always @(posedge mclk) if (!rst_n) begin
                #2;
                if (cal_done !== 1'b0 || bank !== 4'd0 || ramp_en !== 1'b0 || cmp_clk !== 1'b0 || int_reset !== 1'b1
                    || sum_reset !== 1'b1 || va_reset !== 1'b1 || {dac_p, dac_n} !== 16'h8080 || {och_a, och_b} !== 2'b00)
                    fail(index, "outputs not in their reset state while reset is held");
            end
        end
    endgenerate

    task automatic calibrate(input int fraction_frames, input int fraction_mclk);
        repeat (3 * FRAME) @(posedge mclk);
        #(MCLK_PERIOD / 4) rst_n = 1'b1;

        // a reset inside the calibration, then a full calibration from its release
        if (fraction_frames > 0) begin
            repeat (fraction_frames * FRAME + fraction_mclk) @(posedge mclk);
            #(MCLK_PERIOD / 3) rst_n = 1'b0;
            restarts++;
            repeat (2 * FRAME) @(posedge mclk);
            #(MCLK_PERIOD / 4) rst_n = 1'b1;
        end

        #(CAL_LIMIT + 2 * FRAME * MCLK_PERIOD);
        repeat (4 * FRAME) @(posedge mclk);
        #(MCLK_PERIOD / 3) rst_n = 1'b0;
    endtask

    initial begin
        for (int step = 0; step < 16; step++) codes_seen[step] = 0;
        for (int item = 0; item < CASES; item++) calibrations[item] = 0;

        calibrate(0, 0);

        // resets in the second ramp, just after the second decision and in the last step's preset
        calibrate(5, 30);
        calibrate(6, 7);
        calibrate(8, 20);

        for (int item = 0; item < CASES; item++)
            if (calibrations[item] != 4) fail(item, $sformatf("%0d calibrations finished instead of 4", calibrations[item]));
        if (codes_seen[0] == 0) fail(-1, "no case of the sweep reached bank code 0");
        if (codes_seen[15] == 0) fail(-1, "no case of the sweep reached bank code 15");
        for (int step = 0; step < 16; step++) $display("bank code %0d: %0d cases", step, codes_seen[step]);
        $display("calibration %0.2f us, %0d restarts", sweep[0].cal_time / 1000.0, restarts);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
