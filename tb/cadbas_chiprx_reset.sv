`timescale 1ns/1ps

module cadbas_chiprx_reset;

    localparam longint HALF_CLOCK_NS = 62_500;
    localparam int UNKNOWN_CLOCKS = 3;      // rst and chip_in both unknown
    localparam int RESET_CLOCKS = 4;
    localparam int CHECKED_CLOCKS = 96;
    localparam logic [23:0] CHIPS = 24'b10101010_10011010_01011001;

    logic clk = 1'b0;
    logic rst = 1'bx;
    logic chip_in = 1'bx;
    logic chip, chip_strobe, preamble;

    always #(HALF_CLOCK_NS) clk = !clk;

    cadbas_chiprx dut (
        .clk(clk),
        .rst(rst),
        .chip_in(chip_in),
        .chip(chip),
        .chip_strobe(chip_strobe),
        .preamble(preamble)
    );

    // STIMULUS
    // chip_in stays unknown through the first reset clock, then carries four samples a chip,
    // changing on falling edges as the slicer's does.
    int sample = 0;

    initial begin
        repeat (UNKNOWN_CLOCKS) @(posedge clk);
        rst <= 1'b1;
        @(posedge clk);
        fork
            forever begin
                @(negedge clk);
                chip_in <= CHIPS[$bits(CHIPS) - 1 - (sample/4) % $bits(CHIPS)];
                sample++;
            end
        join_none
        repeat (RESET_CLOCKS - 1) @(posedge clk);
        rst <= 1'b0;
    end

    // CHECKING
    // Outputs are read at falling edges from the first reset clock on, half a period after they
    // change.
    int unknown_outputs = 0;

    initial begin
        repeat (UNKNOWN_CLOCKS + 1) @(posedge clk);
        repeat (RESET_CLOCKS - 1 + CHECKED_CLOCKS) begin
            @(negedge clk);
            if ($isunknown(chip)) begin
                $display("%0t ns: chip is %b", $time, chip);
                unknown_outputs++;
            end
            if ($isunknown(chip_strobe)) begin
                $display("%0t ns: chip_strobe is %b", $time, chip_strobe);
                unknown_outputs++;
            end
            if ($isunknown(preamble)) begin
                $display("%0t ns: preamble is %b", $time, preamble);
                unknown_outputs++;
            end
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
