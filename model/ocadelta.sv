// ocadelta real-number model: the loop's difference equations, one update per rising clk edge.
//
// Voltages are differential, in volts, and full scale is the reference (1.0 V). Each integrator has the
// gain of its capacitor ratio, loses the leak and gain error of its OTA's finite DC gain, keeps a
// settling error at the end of its phase and clips at its OTA's measured output range. Noise is
// referred to each integrator's input and drawn from $dist_normal with a fixed seed. Every parameter
// comes in as a plusarg; the defaults are the ideal loop with its noise off.
`timescale 1ns / 1ps

module ocadelta_model (
    input  logic clk,
    input  real  vin,
    output logic dout
);

    // loop coefficients
    real vref = 1.0;
    real a1 = 0.5, a2 = 0.5, b2 = 0.5;

    // finite OTA gain, settling and range
    real gain1 = 1.0e9, gain2 = 1.0e9;
    real settle1 = 0.0, settle2 = 0.0;
    real clip1 = 1.0e9, clip2 = 1.0e9;

    // comparator
    real offset = 0.0, hysteresis = 0.0;

    // input-referred noise, rms a sample
    real noise1 = 0.0, noise2 = 0.0;
    integer seed = 1;

    // state
    real v1 = 0.0, v2 = 0.0;
    real y = -1.0;
    real pole1, pole2, step1, step2;
    real u1, u2, decide;
    real v1_peak = 0.0, v2_peak = 0.0;
    integer clips1 = 0, clips2 = 0;

    function automatic real clamp(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // unit normal from the seeded integer generator
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("b2=%f", b2));
        void'($value$plusargs("gain1=%f", gain1));
        void'($value$plusargs("gain2=%f", gain2));
        void'($value$plusargs("settle1=%f", settle1));
        void'($value$plusargs("settle2=%f", settle2));
        void'($value$plusargs("clip1=%f", clip1));
        void'($value$plusargs("clip2=%f", clip2));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("hysteresis=%f", hysteresis));
        void'($value$plusargs("noise1=%f", noise1));
        void'($value$plusargs("noise2=%f", noise2));
        void'($value$plusargs("seed=%d", seed));

        // Charge on the summing node with a DC gain A: the old output keeps (1 + 1/A) of its weight
        // against (1 + (1 + sum of input caps / Cint)/A), and the input step loses the same share.
        pole1 = (1.0 + 1.0 / gain1) / (1.0 + (1.0 + a1) / gain1);
        pole2 = (1.0 + 1.0 / gain2) / (1.0 + (1.0 + a2 + b2) / gain2);
        step1 = (1.0 - settle1) / (1.0 + (1.0 + a1) / gain1);
        step2 = (1.0 - settle2) / (1.0 + (1.0 + a2 + b2) / gain2);
        dout = 1'b0;
    end

    always @(posedge clk) begin
        // comparator on the v2 settled in the last phase 2; hysteresis holds the last decision
        decide = v2 + offset + 0.5 * hysteresis * y;
        y = (decide > 0.0) ? 1.0 : -1.0;
        dout <= (y > 0.0);

        // both integrators in phase 2, integrator2 on the v1 of the phase before
        u1 = vin + noise1 * normal() - y * vref;
        u2 = a2 * v1 - b2 * y * vref + noise2 * normal();
        v1 = pole1 * v1 + a1 * step1 * u1;
        v2 = pole2 * v2 + step2 * u2;

        // OTA output range
        if (v1 > clip1 || v1 < -clip1) clips1 = clips1 + 1;
        if (v2 > clip2 || v2 < -clip2) clips2 = clips2 + 1;
        v1 = clamp(v1, clip1);
        v2 = clamp(v2, clip2);
        if (v1 > v1_peak) v1_peak = v1;
        if (-v1 > v1_peak) v1_peak = -v1;
        if (v2 > v2_peak) v2_peak = v2;
        if (-v2 > v2_peak) v2_peak = -v2;
    end

endmodule
