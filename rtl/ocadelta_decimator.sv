// The FIR taps between the "generated taps" lines are written by tools/decimator_taps.py.
//
// Decimator for ocadelta: the modulator's bit stream at 48 MHz in, signed 16-bit words at 4 MS/s out.
// A third-order CIC filter decimates by 6 to 8 MS/s, and a 15-tap linear-phase FIR, designed against the
// CIC's droop, decimates by 2. One multiplier works through the FIR's symmetric tap pairs in the twelve
// clocks between words. All ones gives +16384 (full scale at 2^14), so a full-scale step's overshoot and
// the worst bit pattern (1.40 of full scale) fit the word without wrapping.
module ocadelta_decimator (
    input  logic               clk,
    input  logic               reset,
    input  logic               din,
    output logic signed [15:0] data,
    output logic               valid
);

    // begin generated taps
    localparam int TAPS = 15;
    localparam int SHIFT = 9;
    localparam int COEFFICIENT_WIDTH = 16;

    function automatic logic signed [COEFFICIENT_WIDTH-1:0] coefficient(input int index);
        case (index)
            0: return -16'sd188;
            1: return -16'sd27;
            2: return 16'sd1044;
            3: return 16'sd174;
            4: return -16'sd3589;
            5: return -16'sd1086;
            6: return 16'sd12444;
            7: return 16'sd21292;
            default: return '0;
        endcase
    endfunction
    // end generated taps

    // The word is the accumulator's top 16 bits; the taps tool checks that the FIR's largest sum fits.
    localparam int HALF = TAPS / 2;
    localparam int ACCUMULATOR_WIDTH = SHIFT + 16;
    localparam logic signed [ACCUMULATOR_WIDTH-1:0] ROUNDING = 1 <<< (SHIFT - 1);

    // The CIC counts ones, at most 6^3 = 216 a sample, so 8-bit registers that wrap give the exact count.
    localparam int CIC_WIDTH = 8;
    localparam int SAMPLE_WIDTH = 9;

    // phase of the 12 clocks of a word
    logic [3:0] phase;
    logic       cic_strobe;

    assign cic_strobe = phase == 4'd5 || phase == 4'd11;

    always_ff @(posedge clk) begin
        if (reset || phase == 4'd11) phase <= '0;
        else phase <= phase + 4'd1;
    end

    // CIC integrators at 48 MHz
    logic                 bit_q;
    logic [CIC_WIDTH-1:0] integrator1, integrator2, integrator3;

    always_ff @(posedge clk) begin
        if (reset) begin
            bit_q <= 1'b0;
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            bit_q <= din;
            integrator1 <= integrator1 + CIC_WIDTH'(bit_q);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // CIC combs at 8 MHz
    logic [CIC_WIDTH-1:0] delay1, delay2, delay3;
    logic [CIC_WIDTH-1:0] comb1, comb2, comb3;
    logic signed [SAMPLE_WIDTH-1:0] sample;

    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // count of ones 0 to 216 to a signed sample of -216 to +216
    assign sample = SAMPLE_WIDTH'($signed({1'b0, comb3, 1'b0}) - 10'sd216);

    // FIR delay line, newest sample in place 0
    // It has one place more than the taps because it shifts once while a word is being summed.
    logic signed [SAMPLE_WIDTH-1:0] line [0:TAPS];

    always_ff @(posedge clk) begin
        if (reset) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            for (int k = 0; k <= TAPS; k++) line[k] <= '0;
        end else if (cic_strobe) begin
            delay1 <= integrator3;
            delay2 <= comb1;
            delay3 <= comb2;
            line[0] <= sample;
            for (int k = 1; k <= TAPS; k++) line[k] <= line[k-1];
        end
    end

    // one tap pair a clock, phases 0 to HALF
    // The line shifts at the end of phase 5, so from phase 6 on each sample of the word is read one place
    // further down.
    logic [3:0]                                        step;
    logic                                              late;
    logic signed [SAMPLE_WIDTH-1:0]                    newer, older;
    logic signed [SAMPLE_WIDTH:0]                      pair;
    logic signed [SAMPLE_WIDTH+COEFFICIENT_WIDTH:0]    product;
    logic signed [ACCUMULATOR_WIDTH-1:0]               accumulator;

    always_comb begin
        step = phase > 4'(HALF) ? 4'(HALF) : phase;
        late = phase > 4'd5;
        newer = line[step + 4'(late)];
        older = step == 4'(HALF) ? '0 : line[TAPS - 1 - int'(step) + int'(late)];
        pair = newer + older;
        product = pair * coefficient(int'(step));
    end

    always_ff @(posedge clk) begin
        if (reset) accumulator <= '0;
        else if (phase == 4'd0) accumulator <= ROUNDING + ACCUMULATOR_WIDTH'(product);
        else if (phase <= 4'(HALF)) accumulator <= accumulator + ACCUMULATOR_WIDTH'(product);
    end

    // output word
    always_ff @(posedge clk) begin
        if (reset) begin
            data <= '0;
            valid <= 1'b0;
        end else begin
            valid <= phase == 4'(HALF + 1);
            if (phase == 4'(HALF + 1)) data <= accumulator[ACCUMULATOR_WIDTH-1:SHIFT];
        end
    end

endmodule
