module ctrl (en,
    on0,
    on1,
    on2,
    on3,
    on_b0,
    on_b1,
    on_b2,
    on_b3,
    pd,
    pd_b,
    sel0,
    sel1);
 input en;
 output on0;
 output on1;
 output on2;
 output on3;
 output on_b0;
 output on_b1;
 output on_b2;
 output on_b3;
 output pd;
 output pd_b;
 input sel0;
 input sel1;

 wire _00_;
 wire \ctrl/sel_b[0] ;
 wire _01_;
 wire net1;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net2;
 wire net3;

 sg13g2_inv_1 _02_ (.Y(net12),
    .A(net1));
 sg13g2_nor2b_2 _03_ (.A(net2),
    .B_N(net1),
    .Y(_00_));
 sg13g2_and2_1 _04_ (.A(net3),
    .B(_00_),
    .X(net6));
 sg13g2_nand2_1 _05_ (.Y(net10),
    .A(net3),
    .B(_00_));
 sg13g2_nand2_1 _06_ (.Y(_01_),
    .A(net1),
    .B(net2));
 sg13g2_nor2_1 _07_ (.A(net3),
    .B(_01_),
    .Y(net5));
 sg13g2_or2_1 _08_ (.X(net9),
    .B(_01_),
    .A(net3));
 sg13g2_nor2b_1 _09_ (.A(net3),
    .B_N(_00_),
    .Y(net4));
 sg13g2_nand2b_1 _10_ (.Y(net8),
    .B(_00_),
    .A_N(net3));
 sg13g2_nand3_1 _11_ (.B(net2),
    .C(net3),
    .A(net1),
    .Y(net11));
 sg13g2_inv_1 _12_ (.Y(net7),
    .A(net11));
 sg13g2_inv_1 \spare/inv[0]  (.Y(\ctrl/sel_b[0] ),
    .A(net3));
 sg13g2_fill_2 FILLER_0_0_12 ();
 sg13g2_decap_4 FILLER_0_1_40 ();

 sg13g2_buf_1 input1 (.A(en),
    .X(net1));
 sg13g2_buf_1 input2 (.A(sel0),
    .X(net2));
 sg13g2_buf_1 input3 (.A(sel1),
    .X(net3));
 sg13g2_buf_1 output10 (.A(net10),
    .X(on_b2));
 sg13g2_buf_1 output11 (.A(net11),
    .X(on_b3));
 sg13g2_buf_1 output12 (.A(net12),
    .X(pd));
 sg13g2_buf_1 output13 (.A(net1),
    .X(pd_b));
 sg13g2_buf_1 output4 (.A(net4),
    .X(on0));
 sg13g2_buf_1 output5 (.A(net5),
    .X(on1));
 sg13g2_buf_1 output6 (.A(net6),
    .X(on2));
 sg13g2_buf_1 output7 (.A(net7),
    .X(on3));
 sg13g2_buf_1 output8 (.A(net8),
    .X(on_b0));
 sg13g2_buf_1 output9 (.A(net9),
    .X(on_b1));
endmodule
