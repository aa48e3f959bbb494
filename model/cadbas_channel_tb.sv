// Model records: the 1 kHz gain, and long chip records at the 3-sigma slicer offset.
`timescale 1ns/1ps

module cadbas_channel_tb;

    `include "corner.svh"

    localparam real PI = 3.14159265358979;
    localparam real CHIP_NS = 500.0e3;
    localparam real PERIOD_NS = 125.0e3;
    localparam real IDLE_NS = 3.0e6;
    localparam logic [7:0] PREAMBLE = 8'b10101010;

    real vin_v;
    logic clk;

    // CHANNELS
    // Channels 0 and 1 are noisy, at the 3-sigma offset above and below the systematic one.
    // Channels 2 and 3 are their noiseless twins, built only with channels = 4: they give the
    // margins and, by difference, the noise at each decision.
    parameter integer channels = 4;

    real out_v [4];
    real avg_v [4];
    logic chip [4];
    real threshold_v [4];

    for (genvar k = 0; k < channels; k = k + 1) begin : channel
        localparam real OFFSET = k % 2 == 0 ? OFFSET_MV + OFFSET_3SIGMA_MV : OFFSET_MV - OFFSET_3SIGMA_MV;
        cadbas_channel #(
            .gain1_db(GAIN1_DB), .f_low1_hz(F_LOW1_HZ), .f_high1_hz(F_HIGH1_HZ),
            .gain2_db(GAIN2_DB), .f_low2_hz(F_LOW2_HZ), .f_high2_hz(F_HIGH2_HZ),
            .noise_nv_rthz(k < 2 ? NOISE_NV_RTHZ : 0.0), .avg_tau_ms(AVG_TAU_MS),
            .avg_shift_mv(AVG_SHIFT_MV), .offset_mv(OFFSET), .kick_mv(KICK_MV),
            .t_decide_us(T_DECIDE_US), .seed(11 + 12*k)
        ) dut (.vin_v(vin_v), .clk(clk), .out_v(out_v[k]), .avg_v(avg_v[k]), .chip(chip[k]));
        initial threshold_v[k] = 1.0e-3*(OFFSET + (OFFSET < 0.0 ? -KICK_MV : KICK_MV));
    end

    // CLOCK
    // Falling edges at every multiple of 125 us, so one falls at each chip centre.
    initial begin
        clk = 1'b1;
        forever begin
            #(PERIOD_NS/2.0) clk = 1'b0;
            #(PERIOD_NS/2.0) clk = 1'b1;
        end
    end

    // Q FUNCTION
    // Complementary error function after Chebyshev fitting, fractional error below 1.2e-7.
    function automatic real q_function(input real x);
        real z, t, e;
        z = $abs(x)/$sqrt(2.0);
        t = 1.0/(1.0 + 0.5*z);
        e = t*$exp(-z*z - 1.26551223 + t*(1.00002368 + t*(0.37409196 + t*(0.09678418
            + t*(-0.18628806 + t*(0.27886807 + t*(-1.13520398 + t*(1.48851587
            + t*(-0.82215223 + t*0.17087277)))))))));
        q_function = x >= 0.0 ? 0.5*e : 1.0 - 0.5*e;
    endfunction

    function automatic real difference(input integer k);
        difference = out_v[k] - avg_v[k] - threshold_v[k];
    endfunction

    // 1 KHZ GAIN
    // Read on a noiseless channel over 50 periods, after 200 ms for the high-pass corners.
    task automatic gain_record();
        real amplitude_v, t_ns, in_phase, quadrature, gain_db;
        integer n;
        amplitude_v = 100.0e-6;
        in_phase = 0.0;
        quadrature = 0.0;
        n = 0;
        for (t_ns = 0.0; t_ns < 250.0e6; t_ns = t_ns + 1.0e3) begin
            vin_v = amplitude_v*$sin(2.0*PI*1.0e3*t_ns*1.0e-9);
            #1.0e3;
            if (t_ns >= 200.0e6) begin
                in_phase = in_phase + out_v[2]*$sin(2.0*PI*1.0e3*t_ns*1.0e-9);
                quadrature = quadrature + out_v[2]*$cos(2.0*PI*1.0e3*t_ns*1.0e-9);
                n = n + 1;
            end
        end
        gain_db = 20.0*$log10(2.0*$sqrt(in_phase*in_phase + quadrature*quadrature)/n/amplitude_v);
        $display("model_gain_db = %.6g", gain_db);
    endtask

    // CHIP RECORD
    // Each chip is judged by the decision at its centre, read at the next rising edge. The
    // noiseless channels give each margin, and the noisy ones less the noiseless ones the noise
    // at each decision, so that the mean of Q(margin/sigma) can be set beside the count.
    localparam integer MOST = 262144;
    real margins [2][MOST];

    task automatic chip_record(input real level_v, input integer count, input integer seed);
        integer index, k, bit_value, expected, errors [2];
        integer bits_seed;
        real margin_v, margin_min_v [2], q_sum [2], noise_v, noise_sum, sigma_v;
        logic [7:0] preamble;

        bits_seed = seed;
        noise_sum = 0.0;
        preamble = PREAMBLE;
        for (k = 0; k < 2; k = k + 1) begin
            errors[k] = 0;
            q_sum[k] = 0.0;
            margin_min_v[k] = 1.0;
        end

        vin_v = 0.0;
        #(IDLE_NS);
        for (index = 0; index < count + 8; index = index + 1) begin
            if (index < 8) begin
                expected = preamble[7 - index];
            end else if (index % 2 == 0) begin
                bit_value = $random(bits_seed) & 1;
                expected = bit_value;
            end else begin
                expected = 1 - bit_value;
            end
            vin_v = expected ? level_v : 0.0;

            #(CHIP_NS/2.0 + 1.0);
            if (index >= 8 && channels == 4) begin
                for (k = 0; k < 2; k = k + 1) begin
                    margin_v = (expected ? 1.0 : -1.0)*difference(k + 2);
                    margins[k][index - 8] = margin_v;
                    if (margin_v < margin_min_v[k]) margin_min_v[k] = margin_v;
                    noise_v = difference(k) - difference(k + 2);
                    noise_sum = noise_sum + noise_v*noise_v;
                end
            end
            #(PERIOD_NS/2.0);
            if (index >= 8) begin
                if (chip[0] !== expected[0]) errors[0] = errors[0] + 1;
                if (chip[1] !== expected[0]) errors[1] = errors[1] + 1;
            end
            #(CHIP_NS/2.0 - PERIOD_NS/2.0 - 1.0);
        end

        $display("chips = %0d", count);
        $display("errors_plus = %0d", errors[0]);
        $display("errors_minus = %0d", errors[1]);
        if (channels < 4) return;

        sigma_v = $sqrt(noise_sum/(2.0*count));
        for (k = 0; k < 2; k = k + 1) begin
            for (index = 0; index < count; index = index + 1) begin
                q_sum[k] = q_sum[k] + q_function(margins[k][index]/sigma_v);
            end
        end
        $display("sigma_mv = %.6g", 1.0e3*sigma_v);
        $display("margin_plus_mv = %.6g", 1.0e3*margin_min_v[0]);
        $display("margin_minus_mv = %.6g", 1.0e3*margin_min_v[1]);
        $display("q_plus = %.6g", q_sum[0]/count);
        $display("q_minus = %.6g", q_sum[1]/count);
    endtask

    // RECORDS
    initial begin
        real level_mv;
        integer count, seed;
        string mode;
        if (!$value$plusargs("mode=%s", mode)) mode = "";
        if (mode == "gain" && channels == 4) begin
            gain_record();
        end else if (mode == "chips" && $value$plusargs("level_mv=%f", level_mv)
                     && $value$plusargs("chips=%d", count) && $value$plusargs("seed=%d", seed)) begin
            if (count > MOST) begin
                $display("error: at most %0d chips", MOST);
            end else begin
                chip_record(level_mv*1.0e-3, count, seed);
            end
        end else begin
            $display("error: give +mode=gain, or +mode=chips +level_mv=L +chips=N +seed=S");
        end
        $finish;
    end

endmodule
