// Model loop gain and step

`timescale 1ns / 1ps

module tidbuf_model_tb;

    parameter MODE = "loop";
    parameter CORNER = "tt";
    parameter real GAIN_DB = tidbuf_model_corners::corner_gain_db(CORNER);
    parameter real POLE_HZ = tidbuf_model_corners::corner_pole_hz(CORNER);
    parameter real ZERO_HZ = tidbuf_model_corners::corner_zero_hz(CORNER);
    parameter real PAIR_HZ = tidbuf_model_corners::corner_pair_hz(CORNER);
    parameter real PAIR_Q = tidbuf_model_corners::corner_pair_q(CORNER);
    parameter real SLEW_RISE_V_US = tidbuf_model_corners::corner_slew_rise_v_us(CORNER);
    parameter real SLEW_FALL_V_US = tidbuf_model_corners::corner_slew_fall_v_us(CORNER);
    parameter real OFFSET_MV = tidbuf_model_corners::corner_offset_mv(CORNER);
    parameter real F_LOW = 0.5e6;
    parameter real F_HIGH = 20e6;
    parameter int POINTS_PER_DECADE = 20;

    localparam real PI = 3.141592653589793;
    localparam real AMPLITUDE = 1e-3;
    localparam real SETTLE_NS = 3000.0;
    localparam real MEASURE_NS = 2000.0;
    localparam real SAMPLE_NS = 2.0;
    localparam real STEP_NS = 0.5;

    real inm;
    real out;
    real injected;
    real vref_in;
    real vtest;
    logic test;
    real vout;
    int file;

    // Open the loop by series injection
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
        .inp(0.25),
        .inm(inm),
        .out(out)
    );

    always_comb inm = out + injected;

    // Close the loop for the step
    tidbuf_model #(
        .CORNER(CORNER),
        .GAIN_DB(GAIN_DB),
        .POLE_HZ(POLE_HZ),
        .ZERO_HZ(ZERO_HZ),
        .PAIR_HZ(PAIR_HZ),
        .PAIR_Q(PAIR_Q),
        .SLEW_RISE_V_US(SLEW_RISE_V_US),
        .SLEW_FALL_V_US(SLEW_FALL_V_US),
        .OFFSET_MV(OFFSET_MV)
    ) buffer (
        .VREF_IN(vref_in),
        .VTEST(vtest),
        .TEST(test),
        .VOUT(vout)
    );

    // Inject one frequency, then correlate the two sides of the break
    task automatic measure(input real frequency);
        real period_ns;
        real span_ns;
        real start;
        real stop;
        real phase;
        real out_re, out_im, inm_re, inm_im, denominator;
        period_ns = 1e9 / frequency;
        span_ns = $ceil(MEASURE_NS / period_ns) * period_ns;
        start = $realtime;
        while ($realtime - start < SETTLE_NS) begin
            injected = AMPLITUDE * $sin(2.0 * PI * frequency * ($realtime - start) * 1e-9);
            #(STEP_NS);
        end
        out_re = 0.0;
        out_im = 0.0;
        inm_re = 0.0;
        inm_im = 0.0;
        stop = $realtime + span_ns;
        while ($realtime < stop) begin
            phase = 2.0 * PI * frequency * ($realtime - start) * 1e-9;
            injected = AMPLITUDE * $sin(phase);

            // Sample between the model's steps, so that out and inm belong to one step
            #(STEP_NS / 2.0);
            out_re += (out - 0.25) * $cos(phase);
            out_im -= (out - 0.25) * $sin(phase);
            inm_re += (inm - 0.25) * $cos(phase);
            inm_im -= (inm - 0.25) * $sin(phase);
            #(STEP_NS / 2.0);
        end

        // Return ratio is -out / inm
        denominator = inm_re * inm_re + inm_im * inm_im;
        $fdisplay(file, "%.9e %.9e %.9e", frequency,
                  -(out_re * inm_re + out_im * inm_im) / denominator,
                  -(out_im * inm_re - out_re * inm_im) / denominator);
    endtask

    initial begin
        injected = 0.0;
        vref_in = 0.15;
        vtest = 0.35;
        test = 1'b0;
        if (MODE == "loop") begin
            file = $fopen("model_loop.txt", "w");
            for (int k = 0; k <= $rtoi($ceil(POINTS_PER_DECADE * $log10(F_HIGH / F_LOW) - 1e-6)); k++)
                measure(F_LOW * 10.0 ** (real'(k) / POINTS_PER_DECADE));
        end else if (MODE == "step") begin
            file = $fopen("model_step.txt", "w");
            fork
                begin
                    #2000 vref_in = 0.35;
                    #8000 vref_in = 0.15;
                end
                repeat (9000) begin
                    $fdisplay(file, "%.9e %.9e %.9e %.9e", $realtime * 1e-9, vref_in, $realtime * 1e-9, vout);
                    #(SAMPLE_NS);
                end
            join
        end else
            $fatal(1, "tidbuf_model_tb: unknown mode %0s", MODE);
        $fclose(file);
        $finish;
    end

endmodule
