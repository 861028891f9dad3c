// Decimator reset test: every register starts unknown, and no output bit may be x or z after reset.
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 1.0e3 / 48.0;
    localparam int RESET_EDGES = 2;

    // The longest memory in the decimator is the FIR's 16-sample line at one sample every 6 edges, about 100
    // edges with the 13 edges of latency, so 2000 edges cover it many times over.
    localparam int CHECK_EDGES = 2000;

    logic clk = 1'b0;
    logic reset = 1'bx;
    logic din = 1'bx;
    logic signed [15:0] data;
    logic valid;
    integer unknowns = 0, checked = 0, seed = 7;

    ocadelta_decimator dut (.clk(clk), .reset(reset), .din(din), .data(data), .valid(valid));

    always #(PERIOD / 2.0) clk = ~clk;

    // Each output is tested on its own because Icarus 13 calls the concatenation {data, valid} unknown even
    // when every bit of it is 0 or 1.
    function automatic logic unknown(input logic [15:0] word, input logic strobe);
        return $isunknown(word) || $isunknown(strobe);
    endfunction

    initial begin
        // Icarus starts every variable unknown; the test means little if the outputs are already known.
        #(PERIOD / 4.0);
        $display("known_before_reset = %0d", !unknown(data, valid));

        // synchronous reset with din unknown
        reset = 1'b1;
        repeat (RESET_EDGES) @(negedge clk);
        reset = 1'b0;

        // random bits, outputs checked after every edge from the first reset edge on
        repeat (CHECK_EDGES) begin
            din = $random(seed);
            @(negedge clk);
        end
        $display("checked_edges = %0d", checked);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    always @(negedge clk) begin
        if (reset === 1'b1 || checked > 0) begin
            checked = checked + 1;
            if (unknown(data, valid)) begin
                if (unknowns < 10) $display("unknown output after edge %0d: data %b valid %b", checked, data, valid);
                unknowns = unknowns + 1;
            end
        end
    end

endmodule
