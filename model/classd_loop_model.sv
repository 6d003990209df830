`timescale 1ns / 1ps

module classd_loop_model #(
    parameter real POLARITY = -1.0,
    parameter real MCLK_PERIOD = 1.0e-6 / 49.92,
    parameter int SUBSTEPS = 4
) (
    input  logic mclk,
    input  real  vint,
    input  real  dac,
    input  real  enable,
    output real  speaker
);

    `include "loop.svh"

    localparam real STEP = MCLK_PERIOD / SUBSTEPS;
    localparam real PERIOD_STEPS = 1.0 / (LOOP_F_PWM * STEP);
    localparam int STEPS = int'(PERIOD_STEPS);

    real second = 0.0, direct = 0.0, direct_slope = 0.0, lowpass = 0.0, integral = 0.0;
    real current = 0.0, voltage = 0.0;
    real lowpass_weight;
    real m11, m12, m21, m22, n11, n12, n21, n22, b1;
    int phase = 0;

    // trapezoidal step of the differential filter: 2L and two switches in series, C/2 across the load
    initial begin
        real a11, a12, a21, a22, h, det, p11, p12, p21, p22;

        if (STEPS < 4 || STEPS % 2 != 0 || PERIOD_STEPS - real'(STEPS) > 1.0e-9 || real'(STEPS) - PERIOD_STEPS > 1.0e-9)
            $fatal(1, "the PWM period is %f steps, not an even whole number", PERIOD_STEPS);

        h = STEP / 2.0;
        a11 = -LOOP_SWITCH_RESISTANCE / LOOP_INDUCTANCE;
        a12 = -1.0 / (2.0 * LOOP_INDUCTANCE);
        a21 = 2.0 / LOOP_CAPACITANCE;
        a22 = -2.0 / (LOOP_LOAD * LOOP_CAPACITANCE);
        p11 = 1.0 - h * a11;
        p12 = -h * a12;
        p21 = -h * a21;
        p22 = 1.0 - h * a22;
        det = p11 * p22 - p12 * p21;
        m11 = p22 / det;
        m12 = -p12 / det;
        m21 = -p21 / det;
        m22 = p11 / det;
        n11 = 1.0 + h * a11;
        n12 = h * a12;
        n21 = h * a21;
        n22 = 1.0 + h * a22;
        b1 = STEP / (2.0 * LOOP_INDUCTANCE);
        lowpass_weight = 1.0 - $exp(-STEP / (LOOP_LOWPASS_RESISTANCE * LOOP_LOWPASS_CAPACITANCE));
        speaker = 0.0;
    end

    function automatic real triangle(input int position);
        real x = real'(position) / real'(STEPS);
        return x <= 0.5 ? LOOP_TRIANGLE_PEAK * (4.0 * x - 1.0) : LOOP_TRIANGLE_PEAK * (3.0 - 4.0 * x);
    endfunction

    // share of the step in which the level lies above a triangle running from first to last
    function automatic real above(input real level, input real first, input real last);
        real crossing;
        if (last == first) return level > first ? 1.0 : 0.0;
        crossing = (level - first) / (last - first);
        if (crossing < 0.0) crossing = 0.0;
        if (crossing > 1.0) crossing = 1.0;
        return last > first ? crossing : 1.0 - crossing;
    endfunction

    always @(negedge mclk)
        for (int k = 0; k < SUBSTEPS; k++) advance();

    task automatic advance();
        real closed, resonator, error, modulation, first, last, bridge, next_current, drive;

        closed = enable < 0.0 ? 0.0 : enable > 1.0 ? 1.0 : enable;
        resonator = closed * (POLARITY * LOOP_A1 * vint + second + LOOP_A0 * direct);
        error = resonator - LOOP_B0 * voltage - lowpass;
        modulation = closed * (LOOP_K_PROPORTIONAL * error + integral);

        // three-level PWM, naturally sampled against the triangle within the step
        first = triangle(phase);
        last = triangle(phase + 1);
        bridge = LOOP_SUPPLY * (above(modulation, first, last) - above(-modulation, first, last));
        phase = (phase + 1) % STEPS;

        second += STEP * closed * POLARITY * LOOP_A2 * vint;
        direct_slope += STEP * LOOP_W_DIRECT * (255.0 / 128.0 * dac - direct - direct_slope / LOOP_Q_DIRECT);
        direct += STEP * LOOP_W_DIRECT * direct_slope;
        integral += STEP * closed * LOOP_K_INTEGRAL * error;
        lowpass += (bridge - lowpass) * lowpass_weight;

        drive = b1 * bridge;
        next_current = m11 * (n11 * current + n12 * voltage + drive) + m12 * (n21 * current + n22 * voltage);
        voltage = m21 * (n11 * current + n12 * voltage + drive) + m22 * (n21 * current + n22 * voltage);
        current = next_current;
        speaker = voltage;
    endtask

endmodule
