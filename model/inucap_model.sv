`timescale 1ns / 1ps

module inucap_model #(
    // integrator and comparator, as a testbench sweeps them
    parameter real TAU_SCALE = 1.0,
    parameter real CMP_OFFSET = 0.0,

    // capacitance of each group per side, in drawn units, and the unit
    parameter real UNIT = 54.0e-15,
    parameter real DAC_P7 = 128.0, parameter real DAC_P6 = 64.0, parameter real DAC_P5 = 32.0,
    parameter real DAC_P4 = 16.0, parameter real DAC_P3 = 8.0, parameter real DAC_P2 = 4.0,
    parameter real DAC_P1 = 2.0, parameter real DAC_P0 = 1.0,
    parameter real DAC_N7 = 128.0, parameter real DAC_N6 = 64.0, parameter real DAC_N5 = 32.0,
    parameter real DAC_N4 = 16.0, parameter real DAC_N3 = 8.0, parameter real DAC_N2 = 4.0,
    parameter real DAC_N1 = 2.0, parameter real DAC_N0 = 1.0,
    parameter real FB_P = 128.0, parameter real FB_N = 128.0,
    parameter real F_P = 32.0, parameter real F_N = 32.0,
    parameter real SUM_PARASITIC = 20.0,

    // CCCA
    parameter real CCCA_GAIN = 30000.0,
    parameter real CCCA_TAU = 3.0e-9,
    parameter real VA_LIMIT = 1.5,

    // integrator: time constant of R_in with the fixed plates, and of one bank plate, at TAU_SCALE = 1
    parameter real TAU_FIXED = 1.44e-6,
    parameter real TAU_STEP = 0.064e-6,
    parameter real INT_GAIN = 10000.0,
    parameter real VINT_LIMIT = 1.2,

    // calibration divider: ramp taps, and the threshold as a share of them
    parameter real RAMP = 0.965,
    parameter real THRESHOLD_RATIO = 0.6215,

    parameter real VREF = 1.8,
    parameter real SPEAKER_CM = 1.8,
    parameter real MCLK_PERIOD = 1.0e-6 / 49.92,

    // input-referred noise at the DAC input, V per root Hz, white up to half the frame rate
    parameter real NOISE_DENSITY = 0.0,
    parameter int SEED = 1
) (
    input  logic       mclk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  real        speaker,
    output real        vint,
    output real        va,
    output logic       cal_done,
    output logic [3:0] bank
);

    localparam real FRAME_RATE = 1.0 / (65.0 * MCLK_PERIOD);
    localparam real NOISE_SIGMA = NOISE_DENSITY * $sqrt(FRAME_RATE / 2.0);

    logic [7:0] dac_p, dac_n;
    logic chop, och_a, och_b, sum_reset, va_reset, cal_en, ramp_en, int_reset, int_preset, cmp_clk;
    logic cmp_out;

    inucap_logic logic_core (
        .mclk, .rst_n, .code, .cmp_out,
        .dac_p, .dac_n, .chop, .och_a, .och_b, .sum_reset, .va_reset, .cal_en, .ramp_en,
        .int_reset, .int_preset, .bank, .cmp_clk, .cal_done
    );

    // summing nodes
    real dac_units_p [8];
    real dac_units_n [8];
    real total_p, total_n, beta;

    initial begin
        dac_units_p = '{DAC_P0, DAC_P1, DAC_P2, DAC_P3, DAC_P4, DAC_P5, DAC_P6, DAC_P7};
        dac_units_n = '{DAC_N0, DAC_N1, DAC_N2, DAC_N3, DAC_N4, DAC_N5, DAC_N6, DAC_N7};
        total_p = FB_P + F_P + SUM_PARASITIC;
        total_n = FB_N + F_N + SUM_PARASITIC;
        for (int k = 0; k < 8; k++) begin
            total_p += dac_units_p[k];
            total_n += dac_units_n[k];
        end
        beta = (F_P / total_p + F_N / total_n) / 2.0;
    end

    // bottom-plate charge of each side over its total, in volts, C_F left out
    function automatic real plates(input logic [7:0] bits, input logic side_n, input real speaker_side);
        real sum;
        sum = (side_n ? FB_N : FB_P) * speaker_side;
        for (int k = 0; k < 8; k++)
            if (bits[k]) sum += (side_n ? dac_units_n[k] : dac_units_p[k]) * VREF;
        return sum / (side_n ? total_n : total_p);
    endfunction

    // seeded gaussian noise, one draw a frame
    int unsigned noise_state = SEED;
    real noise = 0.0;

    function automatic real uniform();
        noise_state = noise_state * 1664525 + 1013904223;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // amplifier and integrator states, advanced once every mclk from what the logic drove over it
    real held = 0.0;
    real va_target = 0.0;
    real settle;
    real tau;
    real drive;
    real input_integral;
    real vint_state = 0.0;
    real chopped = 0.0;

    initial begin
        va = 0.0;
        vint = 0.0;
        settle = $exp(-MCLK_PERIOD / CCCA_TAU);
    end

    always @(posedge mclk) begin
        real outp, outn, side_p, side_n, unchopped, noise_term, start;

        outp = SPEAKER_CM + speaker / 2.0;
        outn = SPEAKER_CM - speaker / 2.0;
        side_p = plates(dac_p, 1'b0, chop ? outp : outn);
        side_n = plates(dac_n, 1'b1, chop ? outn : outp);
        unchopped = side_p - side_n;

        if (logic_core.frame_start && NOISE_SIGMA > 0.0)
            noise = NOISE_SIGMA * gaussian();
        noise_term = (chop ? -noise : noise) * 255.0 / total_p;

        // the loop reset across C_F stores whatever the plates show, so V_A starts from zero
        if (sum_reset || va_reset) begin
            held = unchopped;
            va_target = 0.0;
        end else begin
            va_target = CCCA_GAIN * (unchopped - held + noise_term) / (1.0 + CCCA_GAIN * beta);
        end
        if (va_target > VA_LIMIT) va_target = VA_LIMIT;
        if (va_target < -VA_LIMIT) va_target = -VA_LIMIT;

        // V_A settles exponentially, and R_in integrates its mean over the period
        start = va;
        va = va_target + (start - va_target) * settle;
        input_integral = va_target * MCLK_PERIOD + (start - va_target) * CCCA_TAU * (1.0 - settle);

        tau = TAU_SCALE * (TAU_FIXED + TAU_STEP * real'(bank));
        drive = 0.0;
        chopped = och_a ? input_integral : och_b ? -input_integral : 0.0;
        if (och_a) drive = -input_integral;
        else if (och_b) drive = input_integral;
        else if (ramp_en) drive = -RAMP * MCLK_PERIOD;

        if (int_reset)
            vint_state = int_preset ? RAMP * THRESHOLD_RATIO : 0.0;
        else
            vint_state += (drive - vint_state * MCLK_PERIOD / INT_GAIN) / tau;
        if (vint_state > VINT_LIMIT) vint_state = VINT_LIMIT;
        if (vint_state < -VINT_LIMIT) vint_state = -VINT_LIMIT;
        vint = vint_state;
    end

    // comparator: high when vint has crossed zero, the time constant then being short
    always @(posedge cmp_clk or negedge rst_n)
        if (!rst_n) cmp_out <= 1'b0;
        else cmp_out <= vint < CMP_OFFSET;

endmodule
