// Decodes en and sel into the switch and power-down drives of lucamux.
module ctrl (
    input  logic en,
    input  logic sel2,
    input  logic sel1,
    input  logic sel0,
    output logic on0,
    output logic on1,
    output logic on2,
    output logic on3,
    output logic on4,
    output logic on_b0,
    output logic on_b1,
    output logic on_b2,
    output logic on_b3,
    output logic on_b4,
    output logic pd,
    output logic pd_b
);

    logic [1:0] sel;
    logic [4:0] on;

    assign sel = {sel1, sel0};

    // MODE
    assign pd   = !en;
    assign pd_b = !pd;

    // SELECT DECODE
    // A low en clears every term even while sel is unknown, because 0 && x is 0.
    // Codes 1xx select the electrode-bias channel whatever sel1 and sel0 are.
    assign on[0] = en && !sel2 && sel == 2'd0;
    assign on[1] = en && !sel2 && sel == 2'd1;
    assign on[2] = en && !sel2 && sel == 2'd2;
    assign on[3] = en && !sel2 && sel == 2'd3;
    assign on[4] = en && sel2;

    // OUTPUTS
    assign {on4, on3, on2, on1, on0} = on;
    assign {on_b4, on_b3, on_b2, on_b1, on_b0} = ~on;

endmodule
