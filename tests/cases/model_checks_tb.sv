// Known-answer checks of the channel model for tests/model.test.
`timescale 1ns/1ps

module model_checks_tb;

    // DECISION DELAY
    // An offset far below the swing makes every decision high, so chip rises once, one decision
    // time after the first falling edge at 62.5 us.
    logic clk = 1'b1;
    always #62_500 clk = ~clk;

    real quiet_v = 0.0;
    real out_fast, avg_fast, out_slow, avg_slow;
    logic chip_fast, chip_slow;

    cadbas_channel #(.offset_mv(-100.0), .kick_mv(0.0), .noise_nv_rthz(0.0), .t_decide_us(0.2))
        fast (.vin_v(quiet_v), .clk(clk), .out_v(out_fast), .avg_v(avg_fast), .chip(chip_fast));
    cadbas_channel #(.offset_mv(-100.0), .kick_mv(0.0), .noise_nv_rthz(0.0), .t_decide_us(20.0))
        slow (.vin_v(quiet_v), .clk(clk), .out_v(out_slow), .avg_v(avg_slow), .chip(chip_slow));

    initial begin
        @(posedge chip_fast);
        $display("fast_delay_us = %.6g", ($realtime - 62_500.0)/1.0e3);
    end

    initial begin
        @(posedge chip_slow);
        $display("slow_delay_us = %.6g", ($realtime - 62_500.0)/1.0e3);
    end

    // AVERAGER SHIFT
    // 40 dB with corners far from 1 kHz puts a 0/100 mV square at out. With a 20 ms averager the
    // ripple is small, and avg settles near 50 mV plus the shift it is given.
    real square_v = 0.0;
    real out_v, avg_v;
    logic chip;
    always #500_000 square_v = square_v > 0.0 ? 0.0 : 1.0e-3;

    cadbas_channel #(.f_low1_hz(1.0e-3), .f_low2_hz(1.0e-3), .f_high1_hz(1.0e6), .f_high2_hz(1.0e6),
                     .gain1_db(20.0), .gain2_db(20.0), .noise_nv_rthz(0.0), .avg_tau_ms(20.0),
                     .avg_shift_mv(3.0))
        square (.vin_v(square_v), .clk(clk), .out_v(out_v), .avg_v(avg_v), .chip(chip));

    initial begin
        real sum;
        int n;
        sum = 0.0;
        n = 0;
        #400_000_000;
        repeat (100_000) begin
            #1_000;
            sum += avg_v - 0.05;
            n++;
        end
        $display("avg_shift_mv = %.6g", 1.0e3*sum/n);
        $finish;
    end

endmodule
