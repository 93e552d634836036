// Self-checking testbench of ctrl driving the real-number model of the input path.
`timescale 1ns / 1ps

module logic_tb;
    localparam int  SLOT_NS         = 5000;     // time given to each state
    localparam real SETTLE_LIMIT_NS = 2000.0;
    localparam real BAND            = 1.0e-3;   // settling band, as a fraction of the step
    localparam real VSS_TOLERANCE   = 1.0e-4;   // V, out in power-down
    localparam logic [11:0] POWER_DOWN = 12'b00000_11111_10;   // {on4..on0, on_b4..on_b0, pd, pd_b}
    localparam real BIAS_RATIO      = 2.0 / 9.0;

    real in0 = 0.15, in1 = 0.2333, in2 = 0.3167, in3 = 0.40;
    real ebias = 1.35;   // V, the bias line, which the divider brings to 0.30 V
    logic en, sel2, sel1, sel0;
    logic on0, on1, on2, on3, on4, on_b0, on_b1, on_b2, on_b3, on_b4, pd, pd_b;
    real out;

    int failures = 0;
    int unknown_outputs = 0;

    ctrl dut (
        .en(en), .sel2(sel2), .sel1(sel1), .sel0(sel0),
        .on0(on0), .on1(on1), .on2(on2), .on3(on3), .on4(on4),
        .on_b0(on_b0), .on_b1(on_b1), .on_b2(on_b2), .on_b3(on_b3), .on_b4(on_b4),
        .pd(pd), .pd_b(pd_b)
    );

    // The offset is held at zero and the ratio at its design value, so out settles onto the selected level itself.
    lucamux_model #(.VOS(0.0), .G_BIAS(BIAS_RATIO)) model (
        .in0(in0), .in1(in1), .in2(in2), .in3(in3), .ebias(ebias),
        .on({on4, on3, on2, on1, on0}), .pd(pd), .out(out)
    );

    wire logic [11:0] outputs = {on4, on3, on2, on1, on0, on_b4, on_b3, on_b2, on_b1, on_b0, pd, pd_b};

    // HELPERS
    // Codes 4 to 7 select the bias channel, which settles at BIAS_RATIO times the line.
    function automatic real level(int code);
        case (code)
            0: return in0;
            1: return in1;
            2: return in2;
            3: return in3;
            default: return BIAS_RATIO * ebias;
        endcase
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic judge(bit passed, string message);
        if (passed) begin
            $display("PASS %s", message);
        end else begin
            $display("FAIL %s", message);
            failures++;
        end
    endtask

    // Unknown bits count apart from wrong ones, so a reset problem shows as such.
    task automatic check_power_down_outputs(string situation);
        int unknown = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown++;
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("FAIL %s: %0d unknown outputs (%b)", situation, unknown, outputs);
        else
            judge(outputs === POWER_DOWN, $sformatf("%s: outputs %b, power-down %b", situation, outputs, POWER_DOWN));
    endtask

    // A NaN fails every comparison, so each check is written to pass only on a number in range.
    task automatic check_out_at_vss(string situation);
        judge(magnitude(out) <= VSS_TOLERANCE, $sformatf("%s: out %.6f V at vss", situation, out));
    endtask

    // Codes 1xx close the bias channel alone, whatever sel1 and sel0 hold.
    task automatic check_decode(logic [2:0] code);
        logic [4:0] on_expected;
        logic [11:0] expected;
        on_expected = code[2] === 1'b1 ? 5'b10000 : 5'b00001 << code[1:0];
        expected = {on_expected, ~on_expected, 2'b01};
        judge(outputs === expected, $sformatf("sel %b decode: outputs %b, expected %b", code, outputs, expected));
    endtask

    // Selects a channel on a whole nanosecond and samples out a quarter nanosecond after each model step.
    // The band is taken from the step between the two levels, not from where out happens to be.
    task automatic select_and_settle(int code, real from_level, bit enable_now);
        real target, step, last_outside_ns, final_out;
        bit settled;
        target = level(code);
        step = magnitude(target - from_level);
        if (enable_now)
            en = 1'b1;
        {sel2, sel1, sel0} = code[2:0];
        last_outside_ns = -1.0;
        #0.75;
        check_decode(code[2:0]);
        for (int n = 0; n < SLOT_NS; n++) begin
            if (!(magnitude(out - target) <= BAND * step))
                last_outside_ns = n + 0.75;
            final_out = out;
            #1;
        end
        #0.25;
        settled = last_outside_ns < SLOT_NS - 1;
        if (enable_now) begin
            judge(settled, $sformatf("wake on sel %0d: out %.6f V, channel %.4f V", code, final_out, target));
        end else if (!settled) begin
            judge(1'b0, $sformatf("sel %0d stays outside 0.1%% of the %.4f V step around %.4f V for %.1f us, out %.6f V",
                                  code, step, target, SLOT_NS / 1.0e3, final_out));
        end else begin
            judge(last_outside_ns <= SETTLE_LIMIT_NS,
                  $sformatf("sel %0d settles to %.4f V within 0.1%% of the %.4f V step in %.3f us (limit %.1f us), out %.6f V",
                            code, target, step, (last_outside_ns < 0.0 ? 0.0 : last_outside_ns) / 1.0e3,
                            SETTLE_LIMIT_NS / 1.0e3, final_out));
        end
    endtask

    // SEQUENCE
    int codes [] = '{1, 2, 3, 0, 3};

    initial begin
        // RESET, sel unknown
        en = 1'b0;
        {sel2, sel1, sel0} = 3'bxxx;
        #10;
        check_power_down_outputs("reset with sel unknown");
        #(SLOT_NS);
        check_power_down_outputs("reset with sel unknown, later");
        check_out_at_vss("reset with sel unknown");

        // POWER-DOWN AT EVERY CODE
        for (int code = 0; code < 8; code++) begin
            {sel2, sel1, sel0} = code[2:0];
            #10;
            check_power_down_outputs($sformatf("power-down, sel %b", code[2:0]));
            check_out_at_vss($sformatf("power-down, sel %b", code[2:0]));
        end

        // POWER-DOWN WITH sel2 UNKNOWN
        for (int code = 0; code < 4; code++) begin
            {sel2, sel1, sel0} = {1'bx, code[1:0]};
            #10;
            check_power_down_outputs($sformatf("power-down, sel x%b", code[1:0]));
            check_out_at_vss($sformatf("power-down, sel x%b", code[1:0]));
        end

        // WAKE, THEN EACH CHANNEL IN TURN
        select_and_settle(0, 0.0, 1'b1);
        foreach (codes[index])
            select_and_settle(codes[index], level(index == 0 ? 0 : codes[index - 1]), 1'b0);

        // BIAS CODES
        // The bias channel settles from channel 3, and out holds its level through the other bias codes.
        select_and_settle(4, level(3), 1'b0);
        for (int code = 5; code < 8; code++) begin
            {sel2, sel1, sel0} = code[2:0];
            #10;
            check_decode(code[2:0]);
        end
        {sel1, sel0} = 2'bxx;
        #10;
        check_decode({sel2, sel1, sel0});
        judge(magnitude(out - level(4)) <= BAND * magnitude(level(4) - level(3)),
              $sformatf("bias codes: out %.6f V, %.4f of the %.4f V line", out, BIAS_RATIO, ebias));

        select_and_settle(1, level(4), 1'b0);

        // BACK TO POWER-DOWN
        en = 1'b0;
        #10;
        check_power_down_outputs("power-down from sel 1");
        #(SLOT_NS);
        check_out_at_vss("power-down from sel 1");
        {sel2, sel1, sel0} = 3'bxxx;
        #10;
        check_power_down_outputs("power-down, sel unknown again");
        check_out_at_vss("power-down, sel unknown again");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
