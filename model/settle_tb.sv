// Channel-switch settling of lucamux_model, with the stimulus and band of benches/settle.sp.
`timescale 1ns / 1ps

// Plusargs +low_v and +high_v move the two channel levels (0.15 and 0.40 V by default). With +bias_line_v
// the upper channel is the bias channel, its line at that level, and the band is taken from the two final
// values as in benches/bias_settle.sp.
module lucamux_model_settle_tb;
    localparam int SWITCH_UP_NS   = 5000;
    localparam int SWITCH_DOWN_NS = 10000;
    localparam int STOP_NS        = 15000;
    localparam int FINAL_BEFORE_NS = 20;   // final value read 20 ns before the next switch

    real low_v = 0.15;
    real high_v = 0.40;
    real line_v = 0.9;
    bit bias;
    real in0, in1, in2, in3, ebias, out;
    logic [4:0] on;
    logic pd;
    real samples [0:STOP_NS-1];   // samples[n] is out at n + 0.5 ns, just after the model update

    lucamux_model dut (.in0(in0), .in1(in1), .in2(in2), .in3(in3), .ebias(ebias), .on(on), .pd(pd), .out(out));

    // STIMULUS
    initial begin
        void'($value$plusargs("low_v=%f", low_v));
        void'($value$plusargs("high_v=%f", high_v));
        bias = $value$plusargs("bias_line_v=%f", line_v);
        in0 = low_v;
        in1 = high_v;
        in2 = 0.5 * (low_v + high_v);
        in3 = in2;
        ebias = line_v;
        pd = 1'b0;
        on = 5'b00001;
        #(SWITCH_UP_NS) on = bias ? 5'b10000 : 5'b00010;
        #(SWITCH_DOWN_NS - SWITCH_UP_NS) on = 5'b00001;
    end

    initial begin
        real final_up, final_down, band;
        #0.75;
        for (int n = 0; n < STOP_NS; n++) begin
            samples[n] = out;
            #1;
        end
        final_up = samples[SWITCH_DOWN_NS - FINAL_BEFORE_NS - 1];
        final_down = samples[STOP_NS - FINAL_BEFORE_NS - 1];
        band = 1.0e-3 * (bias ? magnitude(final_up - final_down) : magnitude(high_v - low_v));
        report("up", SWITCH_UP_NS, SWITCH_DOWN_NS, band, 1.0);
        report("down", SWITCH_DOWN_NS, STOP_NS, band, -1.0);
        $display("sag_rate = %.9g", dut.sag_rate);
        $finish;
    end

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // SETTLING
    // The last time out leaves the band around its final value, interpolated between the samples on either side,
    // and the farthest out goes past the final value in the direction of the step
    task automatic report(string name, int switch_ns, int end_ns, real band, real direction);
        int last_sample;
        int outside;
        real final_value, error_before, error_after, overshoot;
        last_sample = end_ns - FINAL_BEFORE_NS - 1;
        final_value = samples[last_sample];
        if (!(band > 0.0))
            $fatal(1, "settle_tb: the band of the %s step is %g V", name, band);
        outside = -1;
        overshoot = 0.0;
        for (int n = switch_ns; n <= last_sample; n++) begin
            if (samples[n] != samples[n])
                $fatal(1, "settle_tb: out is NaN at %0d.5 ns", n);
            if (magnitude(samples[n] - final_value) > band)
                outside = n;
            if (direction * (samples[n] - final_value) > overshoot)
                overshoot = direction * (samples[n] - final_value);
        end
        if (outside < 0)
            $fatal(1, "settle_tb: out never leaves the band of the %s step", name);
        error_before = magnitude(samples[outside] - final_value);
        error_after = magnitude(samples[outside + 1] - final_value);
        $display("t_%s_us = %.9g", name,
            (outside + 0.5 + (error_before - band) / (error_before - error_after) - switch_ns) * 1.0e-3);
        $display("final_%s_v = %.9g", name, final_value);
        $display("overshoot_%s_v = %.9g", name, overshoot);
    endtask
endmodule
