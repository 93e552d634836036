// Input pair's push and load mirror's sag of lucamux_model, on slow slews between two channels.
`timescale 1ns / 1ps

module lucamux_model_terms_tb;
    localparam int SWITCH_UP_NS   = 2000;
    localparam int SWITCH_DOWN_NS = 5000;
    localparam int STOP_NS        = 8000;
    localparam int PUSH_AT_NS     = 600;   // into the rising slew
    localparam int LATER_NS       = 100;   // after the peak of the sag

    real in0, in1, in2, in3, ebias, out;
    logic [4:0] on;
    logic pd;
    real levels [0:STOP_NS-1];   // each sample just after the model update of its nanosecond
    real inputs [0:STOP_NS-1];
    real rates [0:STOP_NS-1];
    real pushes [0:STOP_NS-1];
    real sags [0:STOP_NS-1];

    lucamux_model dut (.in0(in0), .in1(in1), .in2(in2), .in3(in3), .ebias(ebias), .on(on), .pd(pd), .out(out));

    // STIMULUS
    initial begin
        in0 = 0.40;
        in1 = 0.15;
        in2 = 0.275;
        in3 = 0.275;
        ebias = 0.9;
        pd = 1'b0;
        on = 5'b00010;
        #(SWITCH_UP_NS) on = 5'b00001;
        #(SWITCH_DOWN_NS - SWITCH_UP_NS) on = 5'b00010;
    end

    initial begin
        int at, peak;
        real largest;
        #0.75;
        for (int n = 0; n < STOP_NS; n++) begin
            levels[n] = out;
            inputs[n] = dut.vin;
            rates[n] = dut.rate;
            pushes[n] = dut.push;
            sags[n] = dut.sag;
            #1;
        end

        // PUSH
        // The push of an update comes from the state that the update before it left.
        at = SWITCH_UP_NS + PUSH_AT_NS;
        $display("push_a = %.12g", pushes[at]);
        $display("vin_before_v = %.12g", inputs[at - 1]);
        $display("out_before_v = %.12g", levels[at - 1]);
        $display("rate_before_v_per_s = %.12g", rates[at - 1]);
        $display("vin_slewing_up_v = %.12g", inputs[at]);
        $display("rate_slewing_up_v_per_s = %.12g", rates[at]);

        // SAG
        largest = 0.0;
        for (int n = SWITCH_UP_NS; n < SWITCH_DOWN_NS; n++)
            if (sags[n] > largest)
                largest = sags[n];
        $display("sag_up_max_v = %.12g", largest);
        peak = SWITCH_DOWN_NS;
        for (int n = SWITCH_DOWN_NS; n < STOP_NS; n++)
            if (sags[n] > sags[peak])
                peak = n;
        if (peak + LATER_NS >= STOP_NS)
            $fatal(1, "terms_tb: the sag peaks %0d ns after the falling switch, too late to follow", peak - SWITCH_DOWN_NS);
        $display("sag_peak_v = %.12g", sags[peak]);
        $display("sag_peak_ns = %0d", peak - SWITCH_DOWN_NS);
        $display("sag_later_v = %.12g", sags[peak + LATER_NS]);
        $display("sag_end_v = %.12g", sags[STOP_NS - 1]);
        $display("out_end_v = %.12g", levels[STOP_NS - 1]);
        $finish;
    end
endmodule
