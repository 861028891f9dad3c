// Self-checking decimator testbench: forced bit patterns and the model's bit stream through the RTL.
`timescale 1ns / 1ps

module decimator_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real PERIOD = 1.0e3 / 48.0;
    localparam real FULL_SCALE = 16384.0;
    localparam int WORD_EDGES = 12;
    localparam int PATTERN_BITS = 120;

    // limits
    // The worst bit pattern reaches 1.396 of full scale; a word that wrapped would fall short of WORST_FS.
    localparam real GAIN_TOLERANCE = 1.0e-3;
    localparam real OFFSET_LSB = 2.0;
    localparam real FLATNESS_DB = 0.1;
    localparam real REJECTION_DB = 60.0;
    localparam real OVERSHOOT_FS = 1.25;
    localparam real WORST_FS = 1.3;

    // Words are set on edges 12m + 8 after reset. Each stands for the twelve bits centred 62.5 edges before
    // it (13 edges of latency and 49.5 of group delay), so a bit record starts 68 edges before its words.
    localparam int WORD_PHASE = 8;
    localparam int ALIGN = 68;
    localparam int SETTLE_WORDS = 32;
    localparam int STEP_WORDS = 40;
    localparam int SETTLED_WORDS = 16;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic model_clock, model_bit;
    logic forcing = 1'b1, forced_bit = 1'b0;
    logic din;
    logic signed [15:0] data;
    logic valid;
    real vin = 0.0;

    // The model updates on the falling edge of clk, so din is steady at the rising edge that samples it.
    assign model_clock = ~clk;
    assign din = forcing ? forced_bit : model_bit;

    // second-order mode: this decimator takes DOUT alone
    ocadelta_model modulator (.clk(model_clock), .vin(vin), .casc(1'b0), .dout(model_bit), .dout2());
    ocadelta_decimator dut (.clk(clk), .reset(reset), .din(din), .data(data), .valid(valid));

    always #(PERIOD / 2.0) clk = ~clk;

    // input tone
    real level = 0.0, amplitude = 0.0;
    integer cycles = 0, origin = 0, span = 1;

    // record windows and sums
    integer edge_count = -1;
    integer bit_start = 0, word_start = 0, record_words = 0, words_seen = 0;
    logic recording = 1'b0;
    real bit_sum, bit_cos, bit_sin, word_sum, word_cos, word_sin;

    // word statistics of a forced segment
    logic segment = 1'b0;
    integer segment_max, segment_min, crossings;
    integer recent [0:SETTLED_WORDS-1];
    integer segment_words;
    logic last_negative;

    integer bit_file, word_file, failures = 0;
    string bit_path = "bits.txt", word_path = "words.txt", pattern_path = "patterns.txt";
    logic patterns [0:2*PATTERN_BITS-1];

    // bits: dump, sums, next input
    always @(posedge clk) begin
        if (!reset) begin
            edge_count = edge_count + 1;
            $fwrite(bit_file, "%b", din);
            if (recording && edge_count >= bit_start && edge_count < bit_start + WORD_EDGES * record_words)
                add_bit(din, edge_count - bit_start);
        end
        vin = level + amplitude * $sin(2.0 * PI * ((cycles * (edge_count - origin)) % span) / span);
    end

    // words: dump, sums, segment statistics
    always @(negedge clk) begin
        if (!reset && valid) begin
            $fwrite(word_file, "%0d %0d\n", edge_count, data);
            if (recording && edge_count >= word_start && words_seen < record_words) begin
                add_word(data, words_seen);
                words_seen = words_seen + 1;
            end
            if (segment) add_segment_word(data);
        end
    end

    function automatic real angle(input integer index, input integer count);
        return 2.0 * PI * ((cycles * index) % count) / count;
    endfunction

    task automatic add_bit(input logic value, input integer index);
        real signed_bit;
        signed_bit = value ? 1.0 : -1.0;
        bit_sum = bit_sum + signed_bit;
        bit_cos = bit_cos + signed_bit * $cos(angle(index, span));
        bit_sin = bit_sin + signed_bit * $sin(angle(index, span));
    endtask

    task automatic add_word(input logic signed [15:0] value, input integer index);
        real word;
        word = value / FULL_SCALE;
        word_sum = word_sum + word;
        word_cos = word_cos + word * $cos(angle(index, record_words));
        word_sin = word_sin + word * $sin(angle(index, record_words));
    endtask

    task automatic add_segment_word(input logic signed [15:0] value);
        if (segment_words > 0 && (value < 0) != last_negative) crossings = crossings + 1;
        last_negative = value < 0;
        if (value > segment_max) segment_max = value;
        if (value < segment_min) segment_min = value;
        recent[segment_words % SETTLED_WORDS] = value;
        segment_words = segment_words + 1;
    endtask

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %s", message);
    endtask

    // forced bits, one an edge; called on a falling edge
    task automatic feed(input logic value, input integer count);
        forcing = 1'b1;
        repeat (count) begin
            forced_bit = value;
            @(negedge clk);
        end
    endtask

    task automatic open_segment();
        segment_max = -32768;
        segment_min = 32767;
        crossings = 0;
        segment_words = 0;
        segment = 1'b1;
    endtask

    // words of the segment's last SETTLED_WORDS that miss `expected`
    function automatic integer misses(input integer expected);
        integer count = 0;
        for (int k = 0; k < SETTLED_WORDS; k++) if (recent[k] != expected) count = count + 1;
        return count;
    endfunction

    // level held from reset, then full-scale steps up and down
    task automatic check_steps();
        integer up_max, up_min, up_crossings, down_max, down_min, down_crossings;

        open_segment();
        feed(1'b0, STEP_WORDS * WORD_EDGES);
        segment = 1'b0;
        if (misses(-16384) > 0) fail($sformatf("all zeros: %0d settled words are not -16384", misses(-16384)));
        $display("all_zeros_word = %0d", recent[(segment_words - 1) % SETTLED_WORDS]);

        open_segment();
        feed(1'b1, STEP_WORDS * WORD_EDGES);
        segment = 1'b0;
        up_max = segment_max;
        up_min = segment_min;
        up_crossings = crossings;
        if (misses(16384) > 0) fail($sformatf("all ones: %0d settled words are not +16384", misses(16384)));
        $display("all_ones_word = %0d", recent[(segment_words - 1) % SETTLED_WORDS]);

        open_segment();
        feed(1'b0, STEP_WORDS * WORD_EDGES);
        segment = 1'b0;
        down_max = segment_max;
        down_min = segment_min;
        down_crossings = crossings;
        if (misses(-16384) > 0) fail($sformatf("step down: %0d settled words are not -16384", misses(-16384)));

        // A rising step from -16384 must cross zero exactly once and overshoot by less than the limit.
        if (up_crossings != 1) fail($sformatf("step up crosses zero %0d times", up_crossings));
        if (down_crossings != 1) fail($sformatf("step down crosses zero %0d times", down_crossings));
        if (up_max < 16384 || up_max > OVERSHOOT_FS * FULL_SCALE || up_min < -OVERSHOOT_FS * FULL_SCALE)
            fail($sformatf("step up spans %0d to %0d", up_min, up_max));
        if (down_min > -16384 || down_min < -OVERSHOOT_FS * FULL_SCALE || down_max > OVERSHOOT_FS * FULL_SCALE)
            fail($sformatf("step down spans %0d to %0d", down_min, down_max));
        $display("step_up_max_fs = %.5f", up_max / FULL_SCALE);
        $display("step_up_min_fs = %.5f", up_min / FULL_SCALE);
        $display("step_up_crossings = %0d", up_crossings);
        $display("step_down_max_fs = %.5f", down_max / FULL_SCALE);
        $display("step_down_min_fs = %.5f", down_min / FULL_SCALE);
        $display("step_down_crossings = %0d", down_crossings);
    endtask

    // patterns that drive one word each to the top and to the bottom; they start on a word boundary
    task automatic check_worst();
        integer high, low;

        while ((edge_count + 1) % WORD_EDGES != 0) feed(1'b0, 1);
        open_segment();
        for (int k = 0; k < PATTERN_BITS; k++) feed(patterns[k], 1);
        high = segment_max;
        open_segment();
        for (int k = 0; k < PATTERN_BITS; k++) feed(patterns[PATTERN_BITS + k], 1);
        low = segment_min;
        segment = 1'b0;

        if (high < WORST_FS * FULL_SCALE) fail($sformatf("worst pattern up reaches only %0d", high));
        if (low > -WORST_FS * FULL_SCALE) fail($sformatf("worst pattern down reaches only %0d", low));
        $display("worst_high_fs = %.5f", high / FULL_SCALE);
        $display("worst_low_fs = %.5f", low / FULL_SCALE);
    endtask

    // The model runs with `level` plus a tone of `tone_cycles` over the record, settles, and then a record
    // of `words` starts on a word edge; the bits are summed over the span that the words stand for.
    task automatic record_model(input string figure, input real level_in, input real amplitude_in,
                                input integer tone_cycles, input integer words);
        forcing = 1'b0;
        level = level_in;
        amplitude = amplitude_in;
        cycles = tone_cycles;
        span = WORD_EDGES * words;
        origin = edge_count;
        record_words = words;
        word_start = edge_count + ALIGN + SETTLE_WORDS * WORD_EDGES;
        word_start = word_start + (WORD_PHASE - word_start % WORD_EDGES + WORD_EDGES) % WORD_EDGES;
        bit_start = word_start - ALIGN;
        bit_sum = 0.0;
        bit_cos = 0.0;
        bit_sin = 0.0;
        word_sum = 0.0;
        word_cos = 0.0;
        word_sin = 0.0;
        words_seen = 0;
        recording = 1'b1;
        wait (words_seen == words);
        recording = 1'b0;
        $display("record %s %0d %0d %0d %0d", figure, bit_start, word_start, words, tone_cycles);
    endtask

    function automatic real tone_gain_db(integer words);
        real into, out;
        into = 2.0 * $sqrt(bit_cos ** 2 + bit_sin ** 2) / (WORD_EDGES * words);
        out = 2.0 * $sqrt(word_cos ** 2 + word_sin ** 2) / words;
        return 20.0 * $log10(out / into);
    endfunction

    task automatic check_dc(input string name, input real level_in);
        real bits_mean, words_mean, gain, offset;
        string figure;
        if (level_in == 0.0) figure = $sformatf("offset_%s_lsb", name);
        else figure = $sformatf("gain_%s", name);
        record_model(figure, level_in, 0.0, 0, 1024);
        bits_mean = bit_sum / (WORD_EDGES * 1024);
        words_mean = word_sum / 1024;
        if (level_in == 0.0) begin
            offset = (words_mean - bits_mean) * FULL_SCALE;
            if (offset > OFFSET_LSB || offset < -OFFSET_LSB) fail($sformatf("offset %.3f LSB at 0 input", offset));
            $display("%s = %.5f", figure, offset);
        end else begin
            gain = words_mean / bits_mean;
            if (gain > 1.0 + GAIN_TOLERANCE || gain < 1.0 - GAIN_TOLERANCE)
                fail($sformatf("DC gain %.6f at %.2f of full scale", gain, level_in));
            $display("%s = %.7f", figure, gain);
        end
    endtask

    // passband tones of half full scale, the largest deviation from 0 dB kept in `flatness`
    real flatness = 0.0;

    task automatic check_tone(input string name, input integer tone_cycles);
        real gain;
        record_model($sformatf("gain_%s_db", name), 0.0, 0.5, tone_cycles, 2048);
        gain = tone_gain_db(2048);
        if (gain > flatness) flatness = gain;
        if (-gain > flatness) flatness = -gain;
        $display("gain_%s_db = %.5f", name, gain);
    endtask

    // 6349 cycles over 8192 words is 3.1001 MHz, which folds onto 0.8999 MHz
    task automatic check_rejection();
        real rejection;
        record_model("rejection_3m1_db", 0.0, 0.5, 6349, 8192);
        rejection = -tone_gain_db(8192);
        if (rejection < REJECTION_DB) fail($sformatf("3.1 MHz tone only %.2f dB down", rejection));
        $display("rejection_3m1_db = %.5f", rejection);
    endtask

    initial begin
        void'($value$plusargs("bits=%s", bit_path));
        void'($value$plusargs("words=%s", word_path));
        void'($value$plusargs("patterns=%s", pattern_path));
        bit_file = $fopen(bit_path, "w");
        word_file = $fopen(word_path, "w");
        if (bit_file == 0 || word_file == 0) $fatal(1, "can't write %s or %s", bit_path, word_path);
        for (int k = 0; k < 2 * PATTERN_BITS; k++) patterns[k] = 1'bx;
        $readmemb(pattern_path, patterns);
        for (int k = 0; k < 2 * PATTERN_BITS; k++)
            if ($isunknown(patterns[k])) $fatal(1, "%s does not hold %0d bits", pattern_path, 2 * PATTERN_BITS);

        repeat (4) @(negedge clk);
        reset = 1'b0;

        check_steps();
        check_worst();

        check_dc("m075", -0.75);
        check_dc("m050", -0.5);
        check_dc("m025", -0.25);
        check_dc("000", 0.0);
        check_dc("p025", 0.25);
        check_dc("p050", 0.5);
        check_dc("p075", 0.75);
        check_tone("0m1", 51);
        check_tone("0m3", 153);
        check_tone("0m5", 257);
        check_tone("0m7", 359);
        check_tone("0m9", 461);
        check_tone("1m0", 513);
        if (flatness > FLATNESS_DB) fail($sformatf("passband %.4f dB from flat", flatness));
        $display("flatness_db = %.5f", flatness);
        check_rejection();

        $fclose(bit_file);
        $fclose(word_file);
        $display("edges = %0d", edge_count + 1);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
