// Recovers Manchester chips from the slicer's chip output at four samples a chip.
module cadbas_chiprx (
    input  logic clk,          // slicer clock, level shifted, 8 kHz
    input  logic rst,          // synchronous, active high
    input  logic chip_in,      // slicer chip, settled 42 us before each rising edge
    output logic chip,         // recovered chip
    output logic chip_strobe,  // high for one clock with each new chip
    output logic preamble      // set after the chips 10101010, cleared by rst
);

    localparam int VOTE = 2;                        // ones of three for a high chip
    localparam logic [7:0] PREAMBLE = 8'b10101010;

    logic [3:0] taps;          // samples, newest in bit 0
    logic [1:0] phase;         // index within the chip of the newest sample
    logic [7:0] history;       // recovered chips, newest in bit 0
    logic [7:0] unanimous;     // chips whose three votes agreed, newest in bit 0

    // SAMPLING
    // The slicer decides after the falling edge, and its chip has settled within 20 us at every
    // corner, so the rising edge 62.5 us later never meets a change.
    always_ff @(posedge clk) begin
        if (rst) begin
            taps <= 4'b0000;
        end else begin
            taps <= {taps[2:0], chip_in};
        end
    end

    // ALIGNMENT
    // A chip edge is a change between two pairs of equal samples. A single wrong decision costs
    // no chip, but one just before a chip edge moves the alignment by one sample, and a second
    // wrong decision two chips later can then flip a chip. The edge is seen one sample late, with
    // the chip's second sample newest.
    logic edge_seen;
    assign edge_seen = taps[3] == taps[2] && taps[2] != taps[1] && taps[1] == taps[0];

    always_ff @(posedge clk) begin
        if (rst) begin
            phase <= 2'd0;
        end else if (edge_seen) begin
            phase <= 2'd2;
        end else begin
            phase <= phase + 2'd1;
        end
    end

    // VOTE
    // Samples 0 to 2 of the chip, taken once the third has arrived. One of them may be wrong.
    logic [1:0] ones;
    logic       vote_now;
    logic       decided;
    logic       agreed;
    assign ones = 2'(taps[0]) + 2'(taps[1]) + 2'(taps[2]);
    assign decided = ones >= 2'(VOTE);
    assign agreed = ones == 2'd0 || ones == 2'd3;
    assign vote_now = phase == 2'd2 && !edge_seen;

    // OUTPUTS
    // With the carrier off the slicer decides on noise, and about one chip window in 256 spells
    // the preamble. The flag therefore also needs all three votes to agree in the last seven
    // preamble chips, which noise gives about once in 4^7 windows. The first chip is left out
    // because it is voted before the first chip edge has aligned the samples.
    always_ff @(posedge clk) begin
        if (rst) begin
            chip <= 1'b0;
            chip_strobe <= 1'b0;
            history <= 8'h00;
            unanimous <= 8'h00;
            preamble <= 1'b0;
        end else begin
            chip_strobe <= vote_now;
            if (vote_now) begin
                chip <= decided;
                history <= {history[6:0], decided};
                unanimous <= {unanimous[6:0], agreed};
                if ({history[6:0], decided} == PREAMBLE && {unanimous[5:0], agreed} == 7'h7f) begin
                    preamble <= 1'b1;
                end
            end
        end
    end

endmodule
