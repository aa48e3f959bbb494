`timescale 1ns/1ps

module cadbas_chiprx_idle #(
    parameter int SEED = 1
);

    // With the carrier off for 4 s (8000 chips) the slicer decides on the channel's noise. No
    // preamble flag may rise.
    localparam longint HALF_CLOCK_NS = 62_500;
    localparam longint CLOCKS = 32_000;

    logic clk = 1'b0;
    logic rst = 1'b1;

    initial begin
        forever begin
            #(HALF_CLOCK_NS) clk = 1'b1;
            #(HALF_CLOCK_NS) clk = 1'b0;
        end
    end

    initial begin
        repeat (4) @(posedge clk);
        rst <= 1'b0;
    end

    // CHANNEL AND LOGIC
    real vin_v = 0.0;
    real out_v, avg_v;
    logic decision;
    logic chip, chip_strobe, preamble;

    cadbas_channel #(.seed(SEED)) channel (
        .vin_v(vin_v),
        .clk(clk),
        .out_v(out_v),
        .avg_v(avg_v),
        .chip(decision)
    );

    cadbas_chiprx dut (
        .clk(clk),
        .rst(rst),
        .chip_in(decision),
        .chip(chip),
        .chip_strobe(chip_strobe),
        .preamble(preamble)
    );

    // CHECKING
    int flags = 0;
    int ones = 0;
    int strobes = 0;

    always @(posedge clk) begin
        if (!rst && chip_strobe) begin
            strobes++;
            ones += chip;
        end
    end

    always @(posedge preamble) begin
        if (!rst) begin
            $display("preamble flag at %0t ns with the carrier off", $time);
            flags++;
        end
    end

    // VERDICT
    // The chips must look random, or the case would prove nothing about the flag.
    initial begin
        repeat (CLOCKS) @(posedge clk);
        if (ones < strobes/4 || ones > 3*strobes/4) begin
            $display("%0d ones in %0d idle chips, so the idle decisions are not random", ones, strobes);
            flags++;
        end
        $display("failures = %0d", flags);
        $finish;
    end

endmodule
