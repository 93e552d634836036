module ctrl (en,
    on0,
    on1,
    on2,
    on3,
    on4,
    on_b0,
    on_b1,
    on_b2,
    on_b3,
    on_b4,
    pd,
    pd_b,
    sel0,
    sel1,
    sel2);
 input en;
 output on0;
 output on1;
 output on2;
 output on3;
 output on4;
 output on_b0;
 output on_b1;
 output on_b2;
 output on_b3;
 output on_b4;
 output pd;
 output pd_b;
 input sel0;
 input sel1;
 input sel2;

 wire _00_;
 wire \ctrl/sel_b[0] ;
 wire _01_;
 wire _02_;
 wire _03_;
 wire net1;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net2;
 wire net3;
 wire net4;

 sg13g2_inv_1 _04_ (.Y(net15),
    .A(net1));
 sg13g2_inv_1 _05_ (.Y(_00_),
    .A(net3));
 sg13g2_nand2b_2 _06_ (.Y(_01_),
    .B(net1),
    .A_N(net4));
 sg13g2_nor3_1 _07_ (.A(net2),
    .B(_00_),
    .C(_01_),
    .Y(net7));
 sg13g2_inv_1 _08_ (.Y(_02_),
    .A(net2));
 sg13g2_nor2b_2 _09_ (.A(net4),
    .B_N(net1),
    .Y(_03_));
 sg13g2_nand3_1 _10_ (.B(net3),
    .C(_03_),
    .A(_02_),
    .Y(net12));
 sg13g2_nor3_1 _11_ (.A(_02_),
    .B(net3),
    .C(_01_),
    .Y(net6));
 sg13g2_nand3_1 _12_ (.B(_00_),
    .C(_03_),
    .A(net2),
    .Y(net11));
 sg13g2_nor3_1 _13_ (.A(net2),
    .B(net3),
    .C(_01_),
    .Y(net5));
 sg13g2_nand3_1 _14_ (.B(_00_),
    .C(_03_),
    .A(_02_),
    .Y(net10));
 sg13g2_nor3_1 _15_ (.A(_02_),
    .B(_00_),
    .C(_01_),
    .Y(net8));
 sg13g2_nand3_1 _16_ (.B(net3),
    .C(_03_),
    .A(net2),
    .Y(net13));
 sg13g2_and2_1 _17_ (.A(net1),
    .B(net4),
    .X(net9));
 sg13g2_inv_1 _18_ (.Y(net14),
    .A(net9));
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
 sg13g2_buf_1 input4 (.A(sel2),
    .X(net4));
 sg13g2_buf_1 output10 (.A(net10),
    .X(on_b0));
 sg13g2_buf_1 output11 (.A(net11),
    .X(on_b1));
 sg13g2_buf_1 output12 (.A(net12),
    .X(on_b2));
 sg13g2_buf_1 output13 (.A(net13),
    .X(on_b3));
 sg13g2_buf_1 output14 (.A(net14),
    .X(on_b4));
 sg13g2_buf_1 output15 (.A(net15),
    .X(pd));
 sg13g2_buf_1 output16 (.A(net1),
    .X(pd_b));
 sg13g2_buf_1 output5 (.A(net5),
    .X(on0));
 sg13g2_buf_1 output6 (.A(net6),
    .X(on1));
 sg13g2_buf_1 output7 (.A(net7),
    .X(on2));
 sg13g2_buf_1 output8 (.A(net8),
    .X(on3));
 sg13g2_buf_1 output9 (.A(net9),
    .X(on4));
endmodule
