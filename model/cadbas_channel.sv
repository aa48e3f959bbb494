// Real-number model of the CADBAS channel, from the detector output to the slicer's chip.
`timescale 1ns/1ps

module cadbas_channel #(
    // Defaults are the typical corner's, from the model bench at tt (signoff sim of commit 5a29698).

    // CHANNEL
    parameter real gain1_db = 20.009,       // stage 1 midband gain from the detector source
    parameter real f_low1_hz = 19.895,      // stage 1 high-pass corner
    parameter real f_high1_hz = 13455.0,    // stage 1 low-pass corner
    parameter real gain2_db = 20.003,       // stage 2 midband gain
    parameter real f_low2_hz = 7.6768,      // stage 2 high-pass corner
    parameter real f_high2_hz = 23305.0,    // stage 2 low-pass corner
    parameter real noise_nv_rthz = 680.92,  // input-referred density, .noise estimate

    // AVERAGER
    parameter real avg_tau_ms = 1.5961,     // small-signal time constant
    parameter real avg_shift_mv = 1.1895,   // shift under a 0/100 mV square at out

    // SLICER
    parameter real offset_mv = -0.014649,   // input offset, out - avg at which it flips
    parameter real kick_mv = 0.23233,       // disturbance of out - avg during a decision
    parameter real t_decide_us = 0.37056,   // falling clk edge to chip

    // SIMULATION
    parameter real step_us = 15.625,        // eight steps a clock period
    parameter integer seed = 1
) (
    input  real  vin_v,    // detector output above its carrier-off level
    input  logic clk,      // slicer clock, low evaluates
    output real  out_v,    // channel output about its rest level
    output real  avg_v,    // slicing threshold about the same level
    output logic chip      // slicer decision
);

    localparam real PI = 3.14159265358979;
    localparam real SQUARE_V = 0.1;         // square of the averager's shift figure

    // STATE
    // The coupling states follow each stage's input below its high-pass corner, and a stage
    // passes its input less that state. The band states are the low-pass outputs.
    real coupled1, band1, coupled2, band2;
    real noise_v;
    real last_ns;
    integer noise_seed;

    real gain1, gain2;
    real rate_up, rate_down;
    real noise_sigma_v;
    real factor_low1, factor_high1, factor_low2, factor_high2, factor_up, factor_down;

    initial begin
        gain1 = 10.0**(gain1_db/20.0);
        gain2 = 10.0**(gain2_db/20.0);

        // Averager rates: their mean sets the small-signal time constant, and their split the
        // level about which a square of SQUARE_V settles, (rate_up/(rate_up + rate_down) - 1/2) of it.
        rate_up = (0.5 + avg_shift_mv*1.0e-3/SQUARE_V)*2.0/(avg_tau_ms*1.0e-3);
        rate_down = (0.5 - avg_shift_mv*1.0e-3/SQUARE_V)*2.0/(avg_tau_ms*1.0e-3);

        // White noise held for one step has a one-sided density of 2 sigma^2 step at low frequency.
        noise_sigma_v = noise_nv_rthz*1.0e-9/$sqrt(2.0*step_us*1.0e-6);

        factor_low1 = $exp(-2.0*PI*f_low1_hz*step_us*1.0e-6);
        factor_high1 = $exp(-2.0*PI*f_high1_hz*step_us*1.0e-6);
        factor_low2 = $exp(-2.0*PI*f_low2_hz*step_us*1.0e-6);
        factor_high2 = $exp(-2.0*PI*f_high2_hz*step_us*1.0e-6);
        factor_up = $exp(-rate_up*step_us*1.0e-6);
        factor_down = $exp(-rate_down*step_us*1.0e-6);

        noise_seed = seed;
        coupled1 = 0.0;
        band1 = 0.0;
        coupled2 = 0.0;
        band2 = 0.0;
        noise_v = 0.0;
        out_v = 0.0;
        avg_v = 0.0;
        last_ns = 0.0;
        chip = 1'b0;
    end

    // EXACT FIRST-ORDER STEP
    // For an input held over dt, a pole at f moves its state by (1 - exp(-2 pi f dt)) of the
    // distance to the input, exactly.
    function automatic real settle(input real state, input real target, input real f_hz, input real dt_s);
        settle = target + (state - target)*$exp(-2.0*PI*f_hz*dt_s);
    endfunction

    // The same for a whole step, with the factor worked out once.
    function automatic real settle_step(input real state, input real target, input real factor);
        settle_step = target + (state - target)*factor;
    endfunction

    task automatic advance(input real now_ns);
        real dt_s, x, rate;
        dt_s = (now_ns - last_ns)*1.0e-9;
        if (now_ns - last_ns == step_us*1.0e3) begin
            x = gain1*(vin_v + noise_v);
            coupled1 = settle_step(coupled1, x, factor_low1);
            band1 = settle_step(band1, x - coupled1, factor_high1);
            x = gain2*band1;
            coupled2 = settle_step(coupled2, x, factor_low2);
            band2 = settle_step(band2, x - coupled2, factor_high2);
            out_v = band2;
            avg_v = settle_step(avg_v, out_v, out_v > avg_v ? factor_up : factor_down);
            last_ns = now_ns;
        end else if (dt_s > 0.0) begin
            x = gain1*(vin_v + noise_v);
            coupled1 = settle(coupled1, x, f_low1_hz, dt_s);
            band1 = settle(band1, x - coupled1, f_high1_hz, dt_s);
            x = gain2*band1;
            coupled2 = settle(coupled2, x, f_low2_hz, dt_s);
            band2 = settle(band2, x - coupled2, f_high2_hz, dt_s);
            out_v = band2;

            rate = out_v > avg_v ? rate_up : rate_down;
            avg_v = out_v + (avg_v - out_v)*$exp(-rate*dt_s);
            last_ns = now_ns;
        end
    endtask

    // TIME STEPS
    always begin
        #(step_us*1.0e3);
        advance($realtime);
        noise_v = noise_sigma_v*$dist_normal(noise_seed, 0, 1000000)/1.0e6;
    end

    // DECISION
    // The kick is known only by its size, so it is added to the offset on the offset's side.
    localparam real THRESHOLD_MV = offset_mv + (offset_mv < 0.0 ? -kick_mv : kick_mv);
    real difference_v;
    always @(negedge clk) begin
        advance($realtime);
        difference_v = out_v - avg_v - THRESHOLD_MV*1.0e-3;
        chip <= #(t_decide_us*1.0e3) difference_v > 0.0;
    end

endmodule
