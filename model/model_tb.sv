`timescale 1ns / 1ps

module model_tb;

    localparam real MCLK_PERIOD = 1.0e-6 / 49.92;
    localparam int MAX_FRAMES = 1 << 20;

    logic mclk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] code = 8'd128;
    real speaker, vint, va, dac, enable = 0.0;
    logic cal_done;
    logic [3:0] bank;

    inucap_model #(
`ifdef MODEL_VALUES
        `include `MODEL_VALUES
`else
        .TAU_SCALE(1.0)
`endif
    ) dut (.mclk, .rst_n, .code, .speaker(speaker), .vint, .va, .cal_done, .bank);

    classd_loop_model loop (.mclk, .vint, .dac, .enable, .speaker);

    // 20.032 ns at the 1 ps resolution
    always #10.016 mclk = ~mclk;

    logic [7:0] codes [MAX_FRAMES];
    string codes_file, out_file, waves_file;
    int frames, record_from, waves_frames, loop_frame, out, waves;
    int frame = 0;
    int loop_start = -1;

    // per-frame sums over the mclk periods
    real speaker_sum = 0.0, demod_sum = 0.0;
    int open_loop;

    initial begin
        if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "no +codes file");
        if (!$value$plusargs("frames=%d", frames)) $fatal(1, "no +frames");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out file");
        if (!$value$plusargs("record_from=%d", record_from)) record_from = 0;
        if (!$value$plusargs("loop_frame=%d", loop_frame)) loop_frame = 4;
        if (!$value$plusargs("waves_frames=%d", waves_frames)) waves_frames = 0;
        open_loop = $test$plusargs("open_loop");
        if (frames > MAX_FRAMES) $fatal(1, "%0d frames, at most %0d", frames, MAX_FRAMES);
        for (int k = 0; k < frames; k++) codes[k] = 8'hxx;
        $readmemh(codes_file, codes, 0, frames - 1);
        for (int k = 0; k < frames; k++)
            if ($isunknown(codes[k])) $fatal(1, "code %0d of %s is missing", k, codes_file);
        out = $fopen(out_file, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_file);
        if (waves_frames > 0) begin
            if (!$value$plusargs("waves=%s", waves_file)) $fatal(1, "no +waves file");
            waves = $fopen(waves_file, "w");
            $fwrite(waves, "time_us frame va vint speaker chop och_a och_b\n");
        end
        $fwrite(out, "frame code bank cal_done speaker demod_va vint\n");
        #(100.0) rst_n = 1'b1;
    end

    // DAC's differential input for the loop's feedforward, from the chopped bits as the logic drives them
    assign dac = 1.8 * (2.0 * real'(dut.dac_p ^ {8{dut.chop}}) - 255.0) / 255.0;

    // loop closes over 2 us, a few frames after calibration
    always @(negedge mclk) begin
        if (cal_done && loop_start < 0 && frame >= loop_frame && !open_loop) loop_start = frame;
        if (loop_start >= 0 && enable < 1.0) enable = enable + MCLK_PERIOD / 2.0e-6;
    end

    // code of the next frame, ahead of the logic's load
    always @(negedge mclk)
        if (dut.logic_core.count == 7'd64) code = codes[frame];

    // every mclk period is summed at the falling edge after it, once the logic runs
    logic started = 1'b0;

    always @(negedge mclk) begin
        if (dut.logic_core.count == 7'd1) started = 1'b1;
        if (started) begin
            speaker_sum += speaker;
            demod_sum += dut.chopped;
        end

        if (waves_frames > 0 && (frame < waves_frames || frame >= frames - waves_frames))
            $fwrite(waves, "%.6f %0d %.6e %.6e %.6e %0d %0d %0d\n", $realtime / 1000.0, frame, va, vint, speaker,
                    dut.chop, dut.och_a, dut.och_b);

        if (started && dut.logic_core.count == 7'd0) begin
            if (frame >= record_from)
                $fwrite(out, "%0d %0d %0d %0d %.9e %.9e %.9e\n", frame, dut.logic_core.dac_p ^ {8{dut.chop}}, bank,
                        cal_done, speaker_sum / 65.0, demod_sum / (65.0 * MCLK_PERIOD), vint);
            speaker_sum = 0.0;
            demod_sum = 0.0;
            frame++;
            if (frame == frames) begin
                $fclose(out);
                if (waves_frames > 0) $fclose(waves);
                $finish;
            end
        end
    end

endmodule
