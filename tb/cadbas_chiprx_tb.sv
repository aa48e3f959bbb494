`timescale 1ns/1ps

module cadbas_chiprx_tb #(
    parameter real T_DECIDE_US = 5.0,       // slicer decision time after the falling edge
    parameter real CLOCK_SHIFT_US = 0.0,    // 0 puts falling edges on chip centres and boundaries
    parameter int INTERFERENCE = 0,         // 1 inverts one decision in every third data chip
    parameter int SEED = 1
);

    // TIMING AND PATTERN
    localparam longint CHIP_NS = 500_000;
    localparam longint HALF_CLOCK_NS = 62_500;
    localparam longint CLOCK_NS = 2*HALF_CLOCK_NS;
    localparam longint IDLE_NS = 3_000_000;
    localparam real PEAK_V = 1.0e-3;

    localparam int PREAMBLE_CHIPS = 8;
    localparam logic [63:0] BITS = 64'hB2E2_5A3C_C917_A60F;   // runs of 11 and 00 chips
    localparam int DATA_CHIPS = 2*$bits(BITS);
    localparam int CHIPS = PREAMBLE_CHIPS + DATA_CHIPS;
    localparam int TAIL_CHIPS = 4;
    localparam longint CLOCKS = (IDLE_NS + (CHIPS + TAIL_CHIPS)*CHIP_NS)/CLOCK_NS;

    logic sent [CHIPS];

    initial begin
        for (int k = 0; k < PREAMBLE_CHIPS; k++) begin
            sent[k] = k % 2 == 0;
        end
        for (int k = 0; k < $bits(BITS); k++) begin
            sent[PREAMBLE_CHIPS + 2*k] = BITS[$bits(BITS) - 1 - k];
            sent[PREAMBLE_CHIPS + 2*k + 1] = !BITS[$bits(BITS) - 1 - k];
        end
    end

    // CLOCK AND RESET
    logic clk = 1'b0;
    logic rst = 1'b1;

    initial begin
        #(HALF_CLOCK_NS + CLOCK_SHIFT_US*1.0e3);
        forever begin
            clk = 1'b1;
            #(HALF_CLOCK_NS);
            clk = 1'b0;
            #(HALF_CLOCK_NS);
        end
    end

    initial begin
        repeat (4) @(posedge clk);
        rst <= 1'b0;
    end

    // DETECTOR
    // Each chip starts 1 ns after its boundary, so a falling edge placed on a boundary reads the
    // previous chip, as on transistors where the channel has not moved yet at that instant.
    real vin_v = 0.0;

    initial begin
        #(IDLE_NS + 1);
        for (int k = 0; k < CHIPS; k++) begin
            vin_v = sent[k] ? PEAK_V : 0.0;
            #(CHIP_NS);
        end
        vin_v = 0.0;
    end

    // CHANNEL
    real out_v, avg_v;
    logic decision;

    cadbas_channel #(
        .t_decide_us(T_DECIDE_US),
        .seed(SEED)
    ) channel (
        .vin_v(vin_v),
        .clk(clk),
        .out_v(out_v),
        .avg_v(avg_v),
        .chip(decision)
    );

    // INTERFERENCE
    // The third decision that reads a chosen data chip is inverted for as long as the slicer holds
    // it, so exactly one of the logic's three voted samples of that chip is wrong.
    logic flip = 1'b0;
    logic chip_in;
    assign chip_in = decision ^ flip;

    function automatic int chip_index(input longint t_ns, input longint shift_ns);
        longint offset;
        offset = t_ns - IDLE_NS - shift_ns;
        return offset < 0 ? -1 - int'((-offset - 1)/CHIP_NS) : int'(offset/CHIP_NS);
    endfunction

    int inverted = 0;

    always @(negedge clk) begin
        int read, data;
        longint position;
        logic hit;
        read = chip_index($time, 1);
        position = $time - IDLE_NS - 1 - read*CHIP_NS;
        data = read - PREAMBLE_CHIPS;
        hit = INTERFERENCE != 0 && data >= 0 && data < DATA_CHIPS && data % 3 == 1
              && position >= 2*CLOCK_NS && position < 3*CLOCK_NS;
        inverted += hit;
        flip <= #(T_DECIDE_US*1.0e3) hit;
    end

    // DEVICE UNDER TEST
    logic chip, chip_strobe, preamble;

    cadbas_chiprx dut (
        .clk(clk),
        .rst(rst),
        .chip_in(chip_in),
        .chip(chip),
        .chip_strobe(chip_strobe),
        .preamble(preamble)
    );

    // CHECKING
    // A strobe is seen at the falling edge 0.5 to 0.625 ms after its chip's start, whichever of
    // the samples the alignment votes on, so half a chip earlier maps it to that chip. The flag
    // may rise two chips early, when the last idle decisions happen to read 10 and the
    // alternating preamble continues them, so every strobe from the flag on is checked, preamble
    // chips included. A flag during idle is a failure.
    int strobes [CHIPS];
    int failures = 0;

    initial begin
        foreach (strobes[k]) begin
            strobes[k] = 0;
        end
    end

    always @(negedge clk) begin
        int index;
        if (!rst && chip_strobe && preamble) begin
            index = chip_index($time, CHIP_NS/2);
            if (index < 0) begin
                $display("preamble flag up at a strobe before the preamble");
                failures++;
            end else if (index < CHIPS) begin
                strobes[index]++;
                if (chip !== sent[index]) begin
                    $display("chip %0d: received %b, sent %b", index, chip, sent[index]);
                    failures++;
                end
            end
        end
    end

    // VERDICT
    initial begin
        repeat (CLOCKS) @(posedge clk);
        if (strobes[PREAMBLE_CHIPS - 1] != 1) begin
            $display("chip %0d: %0d strobes with the preamble flag up", PREAMBLE_CHIPS - 1,
                     strobes[PREAMBLE_CHIPS - 1]);
            failures++;
        end
        for (int k = 0; k < PREAMBLE_CHIPS - 1; k++) begin
            if (strobes[k] > 1) begin
                $display("chip %0d: %0d strobes", k, strobes[k]);
                failures++;
            end
        end
        if (INTERFERENCE != 0 && inverted != (DATA_CHIPS + 1)/3) begin
            $display("%0d decisions inverted, %0d expected", inverted, (DATA_CHIPS + 1)/3);
            failures++;
        end
        for (int k = PREAMBLE_CHIPS; k < CHIPS; k++) begin
            if (strobes[k] != 1) begin
                $display("chip %0d: %0d strobes", k, strobes[k]);
                failures++;
            end
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
