// Reference buffer real-number model

`timescale 1ns / 1ps

// Open-loop amplifier
// A(s) = A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/(Q wn) + s^2/wn^2))
// A negative ZERO_HZ is a right-half-plane zero. The fit lumps the Ra-Ca zero
// with the feedthrough of Cm, which wins near crossover.
module tidbuf_model_amp
    import tidbuf_model_corners::*;
#(
    parameter CORNER = "tt",
    parameter real GAIN_DB = corner_gain_db(CORNER),
    parameter real POLE_HZ = corner_pole_hz(CORNER),
    parameter real ZERO_HZ = corner_zero_hz(CORNER),
    parameter real PAIR_HZ = corner_pair_hz(CORNER),
    parameter real PAIR_Q = corner_pair_q(CORNER),
    parameter real SLEW_RISE_V_US = corner_slew_rise_v_us(CORNER),
    parameter real SLEW_FALL_V_US = corner_slew_fall_v_us(CORNER),
    parameter real OFFSET_MV = corner_offset_mv(CORNER),
    parameter real STEP_NS = 0.5,
    parameter real START = 0.25
) (
    input  real inp,
    input  real inm,
    output real out
);

    localparam real PI = 3.141592653589793;
    localparam real A0 = 10.0 ** (GAIN_DB / 20.0);
    localparam real WP1 = 2.0 * PI * POLE_HZ;
    localparam real WZ = 2.0 * PI * ZERO_HZ;
    localparam real WN = 2.0 * PI * PAIR_HZ;
    localparam real DT = STEP_NS * 1e-9;
    localparam real RISE = SLEW_RISE_V_US * 1e6;
    localparam real FALL = SLEW_FALL_V_US * 1e6;

    real error;
    real dominant;
    real rate;
    real drive;
    real pair_rate;

    // Check the parameters
    initial begin
        if (GAIN_DB <= 0.0 || POLE_HZ <= 0.0 || ZERO_HZ == 0.0 || PAIR_HZ <= 0.0 || PAIR_Q <= 0.0)
            $fatal(1, "tidbuf_model_amp: no fitted parameters for corner %0s", CORNER);
        if (SLEW_RISE_V_US <= 0.0 || SLEW_FALL_V_US <= 0.0)
            $fatal(1, "tidbuf_model_amp: slew limits must be positive");
        if (WN * DT > 0.2)
            $fatal(1, "tidbuf_model_amp: step of %g ns is too long for a %g Hz pair", STEP_NS, PAIR_HZ);
        dominant = START;
        out = START;
        pair_rate = 0.0;
    end

    always #(STEP_NS) begin
        error = inp - inm + OFFSET_MV * 1e-3;

        // Clamp the current into the dominant integrator
        // The state is the integrator itself, so a clamp here cannot wind up.
        rate = WP1 * (A0 * error - dominant);
        if (rate > RISE)
            rate = RISE;
        else if (rate < -FALL)
            rate = -FALL;
        dominant = dominant + rate * DT;

        // Add the zero
        drive = dominant + rate / WZ;

        // Step the complex pair
        pair_rate = pair_rate + DT * (WN * WN * (drive - out) - WN / PAIR_Q * pair_rate);
        out = out + DT * pair_rate;
    end

endmodule

// Buffer in unity-gain feedback
module tidbuf_model
    import tidbuf_model_corners::*;
#(
    parameter CORNER = "tt",
    parameter real GAIN_DB = corner_gain_db(CORNER),
    parameter real POLE_HZ = corner_pole_hz(CORNER),
    parameter real ZERO_HZ = corner_zero_hz(CORNER),
    parameter real PAIR_HZ = corner_pair_hz(CORNER),
    parameter real PAIR_Q = corner_pair_q(CORNER),
    parameter real SLEW_RISE_V_US = corner_slew_rise_v_us(CORNER),
    parameter real SLEW_FALL_V_US = corner_slew_fall_v_us(CORNER),
    parameter real OFFSET_MV = corner_offset_mv(CORNER),
    parameter real STEP_NS = 0.5
) (
    input  real  VREF_IN,
    input  real  VTEST,
    input  logic TEST,
    output real  VOUT
);

    real vinp;

    // Select the input as the transmission gates do
    always_comb vinp = TEST ? VTEST : VREF_IN;

    tidbuf_model_amp #(
        .CORNER(CORNER),
        .GAIN_DB(GAIN_DB),
        .POLE_HZ(POLE_HZ),
        .ZERO_HZ(ZERO_HZ),
        .PAIR_HZ(PAIR_HZ),
        .PAIR_Q(PAIR_Q),
        .SLEW_RISE_V_US(SLEW_RISE_V_US),
        .SLEW_FALL_V_US(SLEW_FALL_V_US),
        .OFFSET_MV(OFFSET_MV),
        .STEP_NS(STEP_NS)
    ) amplifier (
        .inp(vinp),
        .inm(VOUT),
        .out(VOUT)
    );

endmodule
