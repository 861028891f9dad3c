// ocadelta real-number model: the loop's difference equations, one update per rising clk edge.
//
// Voltages are differential, in volts, and full scale is the reference (1.0 V). Each integrator has the
// gain of its capacitor ratio, loses the leak and gain error of its OTA's finite DC gain, keeps a
// settling error at the end of its phase and clips at its OTA's measured output range. With casc high,
// stage 2 converts the first stage's quantization error as a first-order loop on v3. Noise is referred
// to each integrator's input and drawn from $dist_normal with a fixed seed. Every parameter comes in as
// a plusarg; the defaults are the ideal cascade with its noise off.
`timescale 1ns / 1ps

module ocadelta_model (
    input  logic clk,
    input  real  vin,
    input  logic casc,
    output logic dout,
    output logic dout2
);

    // loop coefficients, and stage 2's: v2, y1 and y2 into integrator3
    real vref = 1.0;
    real a1 = 0.5, a2 = 0.5, b2 = 0.5;
    real kv = 0.25, ky = 0.0625, k3 = 0.25;

    // finite OTA gain, settling and range
    real gain1 = 1.0e9, gain2 = 1.0e9, gain3 = 1.0e9;
    real settle1 = 0.0, settle3 = 0.0;
    real clip1 = 1.0e9, clip2 = 1.0e9, clip3 = 1.0e9;

    // integrator2's settling error, differential volts left short of the step, over the step a side
    localparam integer POINTS = 6;
    real table_step[POINTS] = '{0.05, 0.1, 0.2, 0.3, 0.4, 0.5};
    real table_rise[POINTS] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real table_fall[POINTS] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

    // comparators
    real offset = 0.0, hysteresis = 0.0;
    real offset2 = 0.0, hysteresis2 = 0.0;

    // input-referred noise, rms a sample
    real noise1 = 0.0, noise2 = 0.0, noise3 = 0.0;
    integer seed = 1;

    // state
    real v1 = 0.0, v2 = 0.0, v3 = 0.0;
    real y = -1.0, y2 = -1.0;
    real pole1, pole2, pole3, step1, step2, step3;
    real u1, u2, u3, decide, decide2;
    real v1_peak = 0.0, v2_peak = 0.0, v3_peak = 0.0;
    integer clips1 = 0, clips2 = 0, clips3 = 0;

    function automatic real clamp(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // unit normal from the seeded integer generator
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // What integrator2's phase 2 leaves unsettled for a differential step, read from the table over the step
    // a side: straight to zero below the first point, and on the last segment's slope past the last.
    function automatic real shortfall(input real step);
        real side, lower, upper, fraction;
        integer k;
        side = (step < 0.0) ? -step / 2.0 : step / 2.0;
        k = 0;
        while (k < POINTS - 2 && side > table_step[k + 1]) k = k + 1;
        if (side < table_step[0]) begin
            lower = 0.0;
            upper = (step < 0.0) ? table_fall[0] : table_rise[0];
            fraction = side / table_step[0];
        end else begin
            lower = (step < 0.0) ? table_fall[k] : table_rise[k];
            upper = (step < 0.0) ? table_fall[k + 1] : table_rise[k + 1];
            fraction = (side - table_step[k]) / (table_step[k + 1] - table_step[k]);
        end
        return (step < 0.0) ? -(lower + fraction * (upper - lower)) : lower + fraction * (upper - lower);
    endfunction

    integer index;
    string name;
    real point;

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("b2=%f", b2));
        void'($value$plusargs("kv=%f", kv));
        void'($value$plusargs("ky=%f", ky));
        void'($value$plusargs("k3=%f", k3));
        void'($value$plusargs("gain1=%f", gain1));
        void'($value$plusargs("gain2=%f", gain2));
        void'($value$plusargs("gain3=%f", gain3));
        void'($value$plusargs("settle1=%f", settle1));
        void'($value$plusargs("settle3=%f", settle3));
        for (index = 0; index < POINTS; index = index + 1) begin
            name = $sformatf("rise%0d=%%f", index);
            if ($value$plusargs(name, point)) table_rise[index] = point;
            name = $sformatf("fall%0d=%%f", index);
            if ($value$plusargs(name, point)) table_fall[index] = point;
        end
        void'($value$plusargs("clip1=%f", clip1));
        void'($value$plusargs("clip2=%f", clip2));
        void'($value$plusargs("clip3=%f", clip3));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("hysteresis=%f", hysteresis));
        void'($value$plusargs("offset2=%f", offset2));
        void'($value$plusargs("hysteresis2=%f", hysteresis2));
        void'($value$plusargs("noise1=%f", noise1));
        void'($value$plusargs("noise2=%f", noise2));
        void'($value$plusargs("noise3=%f", noise3));
        void'($value$plusargs("seed=%d", seed));

        // Charge on the summing node with a DC gain A: the old output keeps (1 + 1/A) of its weight
        // against (1 + (1 + sum of input caps / Cint)/A), and the input step loses the same share.
        pole1 = (1.0 + 1.0 / gain1) / (1.0 + (1.0 + a1) / gain1);
        pole2 = (1.0 + 1.0 / gain2) / (1.0 + (1.0 + a2 + b2) / gain2);
        pole3 = (1.0 + 1.0 / gain3) / (1.0 + (1.0 + kv + ky + k3) / gain3);
        step1 = (1.0 - settle1) / (1.0 + (1.0 + a1) / gain1);
        step2 = 1.0 / (1.0 + (1.0 + a2 + b2) / gain2);
        step3 = (1.0 - settle3) / (1.0 + (1.0 + kv + ky + k3) / gain3);
        dout = 1'b0;
        dout2 = 1'b0;
    end

    always @(posedge clk) begin
        // comparators on the v2 and v3 settled in the last phase 2; hysteresis holds the last decision
        decide = v2 + offset + 0.5 * hysteresis * y;
        y = (decide > 0.0) ? 1.0 : -1.0;
        dout <= (y > 0.0);

        // With casc low, comparator 2's latch is held with its output low, its DAC is blocked and OTA3 has no
        // bias, so v3 is lost.
        decide2 = v3 + offset2 + 0.5 * hysteresis2 * y2;
        y2 = (casc && decide2 > 0.0) ? 1.0 : -1.0;
        dout2 <= (y2 > 0.0);

        // integrator3 on the v2 of the phase before, with both decisions
        u3 = kv * v2 - ky * y * vref - k3 * y2 * vref + noise3 * normal();
        v3 = casc ? pole3 * v3 + step3 * u3 : 0.0;

        // both integrators of the first stage in phase 2, integrator2 on the v1 of the phase before
        u1 = vin + noise1 * normal() - y * vref;
        u2 = a2 * v1 - b2 * y * vref + noise2 * normal();
        v1 = pole1 * v1 + a1 * step1 * u1;
        v2 = pole2 * v2 + step2 * (u2 - shortfall(u2));

        // OTA output range
        if (v1 > clip1 || v1 < -clip1) clips1 = clips1 + 1;
        if (v2 > clip2 || v2 < -clip2) clips2 = clips2 + 1;
        if (v3 > clip3 || v3 < -clip3) clips3 = clips3 + 1;
        v1 = clamp(v1, clip1);
        v2 = clamp(v2, clip2);
        v3 = clamp(v3, clip3);
        if (v1 > v1_peak) v1_peak = v1;
        if (-v1 > v1_peak) v1_peak = -v1;
        if (v2 > v2_peak) v2_peak = v2;
        if (-v2 > v2_peak) v2_peak = -v2;
        if (v3 > v3_peak) v3_peak = v3;
        if (-v3 > v3_peak) v3_peak = -v3;
    end

endmodule
