// Model run: a DC level, or one level and mode a cycle from a stimulus file, plus a coherent sine into
// ocadelta_model, one bit a line into the record and stage 2's bit into the record's .stage2 file.
`timescale 1ns / 1ps

module ocadelta_tb;

    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    real vin = 0.0;
    logic dout, dout2;
    logic casc = 1'b1;
    integer mode = 1;

    real level = 0.0, amplitude = 0.0, cycles = 0.0;
    integer samples = 1024, warmup = 0, history = 0, record, record2, stimulus = 0, n;
    string path = "record.txt", stimulus_path;

    ocadelta_model loop (.clk(clk), .vin(vin), .casc(casc), .dout(dout), .dout2(dout2));

    initial begin
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("cycles=%f", cycles));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("history=%d", history));
        void'($value$plusargs("record=%s", path));
        if ($value$plusargs("casc=%d", mode)) casc = (mode != 0);
        record = $fopen(path, "w");
        if (record == 0) $fatal(1, "can't write %s", path);
        record2 = $fopen({path, ".stage2"}, "w");
        if (record2 == 0) $fatal(1, "can't write %s.stage2", path);
        if ($value$plusargs("stimulus=%s", stimulus_path)) begin
            stimulus = $fopen(stimulus_path, "r");
            if (stimulus == 0) $fatal(1, "can't read %s", stimulus_path);
        end

        // one sample a period of 20.833 ns; the bit decided at edge n is written after it
        for (n = -warmup; n < samples; n = n + 1) begin
            // from sample 0 on, a stimulus file gives the DC level and the mode, one line a sample
            if (stimulus != 0 && n >= 0) begin
                if ($fscanf(stimulus, "%f %d", level, mode) != 2) $fatal(1, "%s ends before sample %0d", stimulus_path, n);
                casc = (mode != 0);
            end
            vin = level + amplitude * $sin(2.0 * PI * cycles * n / samples);
            #10.4165 clk = 1'b1;
            // the cascade's output needs the bits of the two cycles ahead of the first sample
            #0.001 if (n >= -history) begin
                $fdisplay(record, "%0d", dout);
                $fdisplay(record2, "%0d", dout2);
            end
            #10.4155 clk = 1'b0;
        end

        $fclose(record);
        $fclose(record2);
        $display("v1_peak = %0.6f", loop.v1_peak);
        $display("v2_peak = %0.6f", loop.v2_peak);
        $display("v3_peak = %0.6f", loop.v3_peak);
        $display("clips1 = %0d", loop.clips1);
        $display("clips2 = %0d", loop.clips2);
        $display("clips3 = %0d", loop.clips3);
        $finish;
    end

endmodule
