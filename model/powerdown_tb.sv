// Power-down and unknown controls of lucamux_model.
`timescale 1ns / 1ps

module lucamux_model_powerdown_tb;
    real in0, in1, in2, in3, ebias, out;
    logic [4:0] on;
    logic pd;
    real samples [0:9999];   // samples[n] is out at n + 0.5 ns, just after the model update

    lucamux_model dut (.in0(in0), .in1(in1), .in2(in2), .in3(in3), .ebias(ebias), .on(on), .pd(pd), .out(out));

    // STIMULUS
    initial begin
        in0 = 0.40;
        in1 = 0.15;
        in2 = 0.275;
        in3 = 0.275;
        ebias = 1.8;
        pd = 1'b0;
        on = 5'b00001;

        // power-down as ctrl drives it, then inputs and switches that must be ignored
        #5000 pd = 1'b1;
        on = 5'b00000;
        #500 on = 5'b10010;
        in0 = 0.20;
        in1 = 0.35;
        ebias = 0.9;

        // wake-up on channel 0
        #500 pd = 1'b0;
        on = 5'b00001;

        // unknown power-down, then unknown switches
        #3000 pd = 1'bx;
        #100 pd = 1'b0;
        #400 on = 5'bx0001;
        #100 on = 5'b00001;
    end

    initial begin
        #0.75;
        for (int n = 0; n < 10000; n++) begin
            samples[n] = out;
            #1;
        end
        $display("out_active_v = %.9g", samples[4999]);
        $display("out_pd_first_v = %.9g", samples[5000]);
        $display("out_pd_max_abs_v = %.9g", largest_magnitude(5000, 5999));
        $display("out_wake_v = %.9g", samples[8999]);
        $display("unknown_pd_nan = %0d", all_nan(9000, 9099));
        $display("out_after_unknown_pd_v = %.9g", samples[9499]);
        $display("unknown_on_nan = %0d", all_nan(9500, 9599));
        $display("out_end_v = %.9g", samples[9999]);
        $finish;
    end

    function automatic real largest_magnitude(int first, int last);
        real largest = 0.0;
        for (int n = first; n <= last; n++) begin
            if (samples[n] != samples[n])
                return samples[n];
            if (samples[n] > largest)
                largest = samples[n];
            if (-samples[n] > largest)
                largest = -samples[n];
        end
        return largest;
    endfunction

    function automatic int all_nan(int first, int last);
        for (int n = first; n <= last; n++)
            if (samples[n] == samples[n])
                return 0;
        return 1;
    endfunction
endmodule
