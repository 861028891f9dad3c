// Model run: a DC level, or one level a cycle from a stimulus file, plus a coherent sine into ocadelta_model,
// one bit a line into the record.
`timescale 1ns / 1ps

module ocadelta_tb;

    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    real vin = 0.0;
    logic dout;

    real level = 0.0, amplitude = 0.0, cycles = 0.0;
    integer samples = 1024, warmup = 0, record, stimulus = 0, n;
    string path = "record.txt", stimulus_path;

    ocadelta_model loop (.clk(clk), .vin(vin), .dout(dout));

    initial begin
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("cycles=%f", cycles));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("record=%s", path));
        record = $fopen(path, "w");
        if (record == 0) $fatal(1, "can't write %s", path);
        if ($value$plusargs("stimulus=%s", stimulus_path)) begin
            stimulus = $fopen(stimulus_path, "r");
            if (stimulus == 0) $fatal(1, "can't read %s", stimulus_path);
        end

        // one sample a period of 20.833 ns; the bit decided at edge n is written after it
        for (n = -warmup; n < samples; n = n + 1) begin
            // from sample 0 on, a stimulus file gives the DC level, one line a sample
            if (stimulus != 0 && n >= 0)
                if ($fscanf(stimulus, "%f", level) != 1) $fatal(1, "%s ends before sample %0d", stimulus_path, n);
            vin = level + amplitude * $sin(2.0 * PI * cycles * n / samples);
            #10.4165 clk = 1'b1;
            #0.001 if (n >= 0) $fdisplay(record, "%0d", dout);
            #10.4155 clk = 1'b0;
        end

        $fclose(record);
        $display("v1_peak = %0.6f", loop.v1_peak);
        $display("v2_peak = %0.6f", loop.v2_peak);
        $display("clips1 = %0d", loop.clips1);
        $display("clips2 = %0d", loop.clips2);
        $finish;
    end

endmodule
